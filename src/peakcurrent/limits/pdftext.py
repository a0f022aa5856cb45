"""Plain text of a PDF, page by page, with the Python standard library only.

Enough of PDF for the kit's documents (uncompressed cross-reference, Flate content
streams, TrueType fonts with ``/ToUnicode`` CMaps): every ``obj`` is located by a
regular expression, each page's content streams are inflated with ``zlib``, and the
text operators (``Tf``, ``Tj``, ``TJ``, ``'``, ``"``, ``Td``, ``TD``, ``Tm``, ``T*``)
are turned into lines.  A string is decoded through its font's CMap (one- or
two-byte codes).  Lines are split where the text position moves vertically; a
horizontal jump larger than a few characters becomes a tab, so table cells stay
apart.

Nothing here is a general PDF reader: object streams, encrypted files or other
filters raise ``KitError`` naming the document, rather than returning partial text.
"""
from __future__ import annotations

import re
import zlib
from dataclasses import dataclass
from pathlib import Path

from ..errors import KitError

_OBJ = re.compile(rb"(?<![0-9])(\d+)\s+(\d+)\s+obj\b(.*?)\bendobj", re.S)
_REF = rb"(\d+)\s+\d+\s+R"


@dataclass
class Page:
    number: int  # 1-based, in /Kids order
    lines: list[str]

    @property
    def text(self) -> str:
        return "\n".join(self.lines)


class _Pdf:
    def __init__(self, data: bytes, source: str):
        self.source = source
        if not data.startswith(b"%PDF"):
            raise KitError(f"{source} is not a PDF file")
        if b"/Encrypt" in data:
            raise KitError(f"{source} is encrypted; its text cannot be read with the standard library")
        self.objs = {int(m.group(1)): m.group(3) for m in _OBJ.finditer(data)}
        if not self.objs:
            raise KitError(f"{source}: no PDF objects found")

    def obj(self, num: int) -> bytes:
        try:
            return self.objs[num]
        except KeyError:
            raise KitError(f"{self.source}: object {num} not found (object streams are not supported)") from None

    def dict_part(self, body: bytes) -> bytes:
        s = body.find(b"stream")
        return body if s < 0 else body[:s]

    def stream(self, num: int) -> bytes:
        body = self.obj(num)
        s = body.find(b"stream")
        if s < 0:
            raise KitError(f"{self.source}: object {num} has no stream")
        head = body[:s]
        raw = body[s + 6:]
        raw = raw[2:] if raw.startswith(b"\r\n") else raw[1:] if raw[:1] in (b"\n", b"\r") else raw
        end = raw.rfind(b"endstream")
        raw = raw[:end]
        filters = re.findall(rb"/Filter\s*\[?\s*/(\w+)", head)
        if not filters:
            return raw.rstrip(b"\r\n")
        if filters != [b"FlateDecode"]:
            raise KitError(f"{self.source}: object {num} uses filter {filters}; only FlateDecode is supported")
        try:
            return zlib.decompressobj().decompress(raw)
        except zlib.error as e:
            raise KitError(f"{self.source}: object {num} does not inflate: {e}") from None

    def ref(self, body: bytes, key: bytes) -> int | None:
        m = re.search(rb"/" + key + rb"\s*" + _REF, body)
        return int(m.group(1)) if m else None

    def inline_or_ref_dict(self, body: bytes, key: bytes) -> bytes | None:
        """The dictionary under ``key``, inline (<<...>>) or through a reference."""
        r = self.ref(self.dict_part(body), key)
        if r is not None:
            return self.dict_part(self.obj(r))
        m = re.search(rb"/" + key + rb"\s*<<", body)
        if not m:
            return None
        depth, i = 0, m.end() - 2
        while i < len(body):
            if body[i:i + 2] == b"<<":
                depth += 1
                i += 2
            elif body[i:i + 2] == b">>":
                depth -= 1
                i += 2
                if depth == 0:
                    return body[m.end() - 2:i]
            else:
                i += 1
        return None

    def pages(self) -> list[int]:
        roots = [n for n, b in self.objs.items() if re.search(rb"/Type\s*/Pages\b", b)]
        kids_of = {n: [int(x) for x in re.findall(_REF, re.search(rb"/Kids\s*\[(.*?)\]", self.objs[n], re.S).group(1))]
                   for n in roots}
        children = {k for ks in kids_of.values() for k in ks}
        top = [n for n in roots if n not in children]
        if not top:
            raise KitError(f"{self.source}: no page tree")
        out: list[int] = []

        def walk(n):
            if n in kids_of:
                for k in kids_of[n]:
                    walk(k)
            else:
                out.append(n)

        for t in top:
            walk(t)
        return out


def parse_cmap(text: bytes) -> tuple[dict[int, str], int]:
    """A ToUnicode CMap as {code: text} and its code width in bytes."""
    cmap: dict[int, str] = {}
    width = 1
    cs = re.search(rb"begincodespacerange\s*<([0-9A-Fa-f]+)>", text)
    if cs:
        width = max(1, len(cs.group(1)) // 2)

    def uni(h: bytes) -> str:
        h = h.decode()
        return "".join(chr(int(h[i:i + 4], 16)) for i in range(0, len(h), 4))

    for block in re.findall(rb"beginbfchar(.*?)endbfchar", text, re.S):
        for src, dst in re.findall(rb"<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>", block):
            cmap[int(src, 16)] = uni(dst)
    for block in re.findall(rb"beginbfrange(.*?)endbfrange", text, re.S):
        for lo, hi, dst in re.findall(rb"<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>\s*(<[0-9A-Fa-f]+>|\[[^\]]*\])", block):
            lo_i, hi_i = int(lo, 16), int(hi, 16)
            if dst.startswith(b"["):
                for k, d in enumerate(re.findall(rb"<([0-9A-Fa-f]+)>", dst)):
                    cmap[lo_i + k] = uni(d)
            else:
                base = uni(dst[1:-1])
                for k in range(hi_i - lo_i + 1):
                    cmap[lo_i + k] = base[:-1] + chr(ord(base[-1]) + k)
    return cmap, width


_TOKEN = re.compile(rb"\((?:\\.|[^\\()])*\)|<[0-9A-Fa-f\s]*>|\[|\]|/[^\s/\[\]()<>{}]+|[-+]?(?:\d+\.?\d*|\.\d+)|[A-Za-z'\"*]+|<<|>>",
                    re.S)
_ESC = {b"n": b"\n", b"r": b"\r", b"t": b"\t", b"b": b"\b", b"f": b"\f", b"(": b"(", b")": b")", b"\\": b"\\"}


def _literal(tok: bytes) -> bytes:
    body, out, i = tok[1:-1], bytearray(), 0
    while i < len(body):
        c = body[i:i + 1]
        if c == b"\\" and i + 1 < len(body):
            n = body[i + 1:i + 2]
            if n in _ESC:
                out += _ESC[n]
                i += 2
            elif n.isdigit():
                m = re.match(rb"[0-7]{1,3}", body[i + 1:])
                out.append(int(m.group(0), 8) & 0xFF)
                i += 1 + len(m.group(0))
            else:
                i += 2
        else:
            out += c
            i += 1
    return bytes(out)


def _string_bytes(tok: bytes) -> bytes:
    if tok.startswith(b"<"):
        h = re.sub(rb"\s", b"", tok[1:-1])
        if len(h) % 2:
            h += b"0"
        return bytes.fromhex(h.decode())
    return _literal(tok)


def _decode(raw: bytes, font: tuple[dict[int, str], int] | None) -> str:
    if font is None:
        return raw.decode("latin-1")
    cmap, w = font
    return "".join(cmap.get(int.from_bytes(raw[i:i + w], "big"), "?") for i in range(0, len(raw), w))


def content_text(content: bytes, fonts: dict[str, tuple[dict[int, str], int] | None]) -> list[str]:
    """Lines of text drawn by one content stream."""
    lines: list[str] = []
    cur: list[str] = []
    font = None
    size = 10.0
    x = y = 0.0  # start of the current line (Td origin)
    pen = 0.0  # approximate x of the pen after the last string (in text space units)
    last_y = None
    stack: list[bytes] = []
    arr: list | None = None

    def flush():
        nonlocal cur
        s = "".join(cur).rstrip()
        if s.strip():
            lines.append(s)
        cur = []

    def move(nx: float, ny: float):
        nonlocal x, y, last_y, pen
        if last_y is not None and abs(ny - last_y) > 0.5 * max(size, 1.0):
            flush()
        elif cur and nx - pen > 1.5 * max(size, 1.0):
            cur.append("\t")
        elif cur and nx - pen > 0.15 * max(size, 1.0) and not cur[-1].endswith((" ", "\t")):
            cur.append(" ")
        x, y, last_y, pen = nx, ny, ny, nx

    def show(items):
        nonlocal pen
        for it in items:
            if isinstance(it, float):
                if it < -250 and cur and not cur[-1].endswith((" ", "\t")):
                    cur.append(" ")
                pen -= it / 1000.0 * size
            else:
                s = _decode(it, font)
                cur.append(s)
                pen += 0.5 * size * len(s)

    for m in _TOKEN.finditer(content):
        tok = m.group(0)
        if tok == b"[":
            arr = []
            continue
        if tok == b"]":
            stack.append(("array", arr))
            arr = None
            continue
        if arr is not None:
            if tok[:1] in (b"(", b"<") and tok != b"<<":
                arr.append(_string_bytes(tok))
            elif re.fullmatch(rb"[-+]?(?:\d+\.?\d*|\.\d+)", tok):
                arr.append(float(tok))
            continue
        if tok[:1].isalpha() or tok in (b"'", b'"', b"T*"):
            op = tok
            if op == b"BT":
                x = y = pen = 0.0
            elif op == b"Tf" and len(stack) >= 2:
                name = stack[-2].decode(errors="replace").lstrip("/") if isinstance(stack[-2], bytes) else ""
                font = fonts.get(name)
                try:
                    size = abs(float(stack[-1]))
                except (TypeError, ValueError):
                    pass
            elif op in (b"Td", b"TD") and len(stack) >= 2:
                try:
                    move(x + float(stack[-2]), y + float(stack[-1]))
                except (TypeError, ValueError):
                    pass
            elif op == b"Tm" and len(stack) >= 6:
                try:
                    move(float(stack[-2]), float(stack[-1]))
                except (TypeError, ValueError):
                    pass
            elif op == b"T*":
                move(x, y - size)
            elif op in (b"Tj", b"'", b'"') and stack and isinstance(stack[-1], bytes) and stack[-1][:1] in (b"(", b"<"):
                if op != b"Tj":
                    move(x, y - size)
                show([_string_bytes(stack[-1])])
            elif op == b"TJ" and stack and isinstance(stack[-1], tuple):
                show(stack[-1][1])
            elif op == b"ET":
                pass
            stack = []
        else:
            stack.append(tok)
    flush()
    return lines


def pdf_pages(path: Path) -> list[Page]:
    """Every page's text lines, in page order."""
    path = Path(path)
    if not path.exists():
        raise KitError(f"document {path} not found in the kit")
    pdf = _Pdf(path.read_bytes(), str(path))
    font_cache: dict[int, tuple[dict[int, str], int] | None] = {}

    def font_map(num: int):
        if num not in font_cache:
            body = pdf.dict_part(pdf.obj(num))
            tu = pdf.ref(body, b"ToUnicode")
            font_cache[num] = parse_cmap(pdf.stream(tu)) if tu is not None else None
        return font_cache[num]

    pages = []
    for k, pnum in enumerate(pdf.pages(), start=1):
        body = pdf.dict_part(pdf.obj(pnum))
        res = pdf.inline_or_ref_dict(body, b"Resources") or b""
        fdict = pdf.inline_or_ref_dict(res, b"Font") or b""
        fonts = {name.decode(): font_map(int(ref)) for name, ref in re.findall(rb"/([^\s/<>\[\]]+)\s*(\d+)\s+\d+\s+R", fdict)}
        m = re.search(rb"/Contents\s*(\[[^\]]*\]|" + _REF + rb")", body)
        if not m:
            pages.append(Page(k, []))
            continue
        refs = [int(r) for r in re.findall(_REF, m.group(1))]
        content = b"\n".join(pdf.stream(r) for r in refs)
        pages.append(Page(k, content_text(content, fonts)))
    return pages
