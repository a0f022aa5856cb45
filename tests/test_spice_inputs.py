"""The files an ngspice run reads and the one key every cache is keyed by (``spice.inputs``),
without ngspice: a small kit of its own in a temporary folder (a .spiceinit with a
sourcepath and an OSDI line, a library three files deep), then the bench's cell and
max_capacitance keys and the baseline pins on copies of the installed kit whose files
are links except the one edited."""
from __future__ import annotations

from pathlib import Path

import pytest

from peakcurrent.errors import InputPathError, KitError
from peakcurrent.kit.paths import Kit
from peakcurrent.spice.inputs import as_named, content_key, read_files, run_key

ROOT = Path(__file__).resolve().parents[1]


def _small_kit(tmp: Path) -> Kit:
    """top.lib -> (section tt) mid.lib -> deep/deep.lib, (section ss) ss.inc; an unused
    file beside them; a .spiceinit whose sourcepath is the models folder and which loads
    one OSDI file."""
    kit = Kit(tmp / "pdk" / "ihp-sg13g2")
    models = kit.models_dir
    (models / "deep").mkdir(parents=True)
    (kit.root / "libs.tech" / "ngspice" / "osdi").mkdir()
    kit.spiceinit.write_text("setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )\n"
                             "*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/commented.osdi'\n"
                             "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/m.osdi'\n")
    (kit.root / "libs.tech" / "ngspice" / "osdi" / "m.osdi").write_bytes(b"\x7fELF model")
    (models / "top.lib").write_text(".LIB tt\n  .include mid.lib\n.ENDL tt\n\n.lib ss\n.inc 'ss.inc'\n.endl ss\n")
    (models / "mid.lib").write_text(".param a=1\n.include deep/deep.lib\n")
    (models / "deep" / "deep.lib").write_text(".param u0=1\n")
    (models / "ss.inc").write_text(".param b=2\n")
    (models / "unused.lib").write_text(".param c=3\n")
    return kit


def test_read_files_follow_every_include_of_every_section_and_the_spiceinit(tmp_path):
    kit = _small_kit(tmp_path)
    m = kit.models_dir
    assert read_files(kit, [m / "top.lib"]) == [m / "top.lib", m / "mid.lib", m / "deep" / "deep.lib", m / "ss.inc",
                                                kit.spiceinit, kit.root / "libs.tech/ngspice/osdi/m.osdi"]


@pytest.mark.parametrize("edited, moves", [("deep/deep.lib", True), ("ss.inc", True), ("../.spiceinit", True),
                                           ("../osdi/m.osdi", True), ("unused.lib", False)])
def test_the_key_moves_with_a_file_two_includes_deep_and_no_other(tmp_path, edited, moves):
    kit = _small_kit(tmp_path)
    top = [kit.models_dir / "top.lib"]
    k0 = content_key(read_files(kit, top))
    assert run_key(kit, top) == run_key(kit, top)
    f = kit.models_dir / edited
    f.write_bytes(f.read_bytes() + b"\n* edited\n")
    assert (content_key(read_files(kit, top)) != k0) is moves


def test_a_missing_include_is_an_error_naming_it_and_its_includer(tmp_path):
    kit = _small_kit(tmp_path)
    (kit.models_dir / "deep" / "deep.lib").unlink()
    with pytest.raises(InputPathError) as e:
        read_files(kit, [kit.models_dir / "top.lib"])
    assert str(e.value).startswith("Error PC-111: 'deep/deep.lib', included by ")
    assert str(kit.models_dir / "mid.lib") in str(e.value)


def test_a_library_outside_the_sourcepath_reads_the_files_beside_it(tmp_path):
    """A copy of the models whose top.lib is a link and whose mid.lib is edited: the key
    follows the copy's mid.lib, and the deck ngspice gets names it by absolute path (its
    own search would take the kit's mid.lib from the sourcepath first); the kit's own
    library, and a deck naming the copy when the copy is the kit, are left as they are."""
    kit = _small_kit(tmp_path)
    copy = tmp_path / "copy" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    copy.mkdir(parents=True)
    for e in kit.models_dir.iterdir():
        if e.name != "mid.lib":
            (copy / e.name).symlink_to(e)
    (copy / "mid.lib").write_text(".param a=0.9\n.include deep/deep.lib\n")
    assert copy / "mid.lib" in read_files(kit, [copy / "top.lib"])
    assert run_key(kit, [copy / "top.lib"]) != run_key(kit, [kit.models_dir / "top.lib"])

    deck = f'* d\n.lib "{kit.models_dir / "top.lib"}" tt\n.end\n'
    assert as_named(kit, deck, tmp_path / "w") == deck
    named = as_named(kit, deck.replace(str(kit.models_dir), str(copy)), tmp_path / "w")
    lib = Path(named.split('"')[1])
    assert lib.parent.parent == tmp_path / "w" / ".as_named" and named.endswith(' tt\n.end\n')
    assert f'.include "{copy / "mid.lib"}"' in lib.read_text()
    assert f'.inc "{copy / "ss.inc"}"' in lib.read_text()
    ngspice_kit = Kit(tmp_path / "copy" / "ihp-sg13g2")  # the copy as the kit: its own sourcepath
    (ngspice_kit.root / "libs.tech" / "ngspice" / ".spiceinit").symlink_to(kit.spiceinit)
    (ngspice_kit.root / "libs.tech" / "ngspice" / "osdi").symlink_to(kit.root / "libs.tech" / "ngspice" / "osdi")
    mine = deck.replace(str(kit.models_dir), str(copy))
    assert as_named(ngspice_kit, mine, tmp_path / "w") == mine


# ------------------------------------------------- the bench's keys on copies of the installed kit

def _mirror(kit: Kit, out: Path, edits: dict[str, callable]) -> Kit:
    """A kit under ``out`` whose files are links to the installed kit's, except the files
    ``edits`` names (paths in the kit), copies with the edit applied."""
    keep = {Path(*Path(rel).parts[:i]) for rel in edits for i in range(1, len(Path(rel).parts))}

    def walk(rel: Path) -> None:
        (out / "ihp-sg13g2" / rel).mkdir(parents=True, exist_ok=True)
        for e in sorted((kit.root / rel).iterdir()):
            r = rel / e.name
            if r in keep:
                walk(r)
            elif str(r) in edits:
                data = e.read_bytes()
                (out / "ihp-sg13g2" / r).write_bytes(edits[str(r)](data))
            else:
                (out / "ihp-sg13g2" / r).symlink_to(e)

    walk(Path("."))
    return Kit(out / "ihp-sg13g2")


def _append(data: bytes) -> bytes:
    return data + b"\n* edited\n"


@pytest.fixture(scope="module")
def inv_config():
    from peakcurrent.bench.baseline import load_baseline
    from peakcurrent.config import from_raw, overlay

    base = load_baseline(ROOT / "bench" / "baseline.toml")
    return from_raw(overlay(base.raw, {"cells": {"list": ["sg13g2_inv_1"]}}), "baseline")


@pytest.mark.parametrize("edited, moves", [
    ("libs.tech/ngspice/models/sg13g2_moslv_mod.lib", True),  # cornerMOSlv.lib includes it
    ("libs.tech/ngspice/models/sg13g2_moslv_parm.lib", True),  # two includes below cornerMOSlv.lib
    ("libs.tech/ngspice/models/resistors_mod.lib", True),  # cornerRES.lib includes it
    ("libs.tech/ngspice/osdi/psp103.osdi", True),  # the .spiceinit loads it
    ("libs.tech/ngspice/.spiceinit", True),
    ("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib", True),  # the header's grid and thresholds
    ("libs.tech/ngspice/models/cornerHBT.lib", False),  # nothing a standard cell's deck reads
])
def test_the_bench_keys_cover_every_file_read_as_the_kit_and_as_a_change_set(kit, inv_config, tmp_path, edited,
                                                                              moves):
    """The same edit in a copy used as the kit (PDK_ROOT pointing at it) and in a copy
    whose corner library a change set names moves a cell's results key and its
    max_capacitance key, or, for a file no deck reads, neither."""
    from dataclasses import replace

    from peakcurrent.bench.run import _cell_hash, _limits_hash

    copy = _mirror(kit, tmp_path, {edited: _append})
    cell, spice = "sg13g2_inv_1", kit.cell_spice
    as_change = replace(inv_config, corner=replace(inv_config.corner, mos_lib=str(copy.mos_lib)))
    for key in (_cell_hash, _limits_hash):
        k0 = key(inv_config, cell, spice, kit)
        assert (key(inv_config, cell, copy.cell_spice, copy) != k0) is moves, key.__name__
        if edited.startswith("libs.tech/ngspice/models/sg13g2_moslv"):  # reached through the library named
            assert key(as_change, cell, spice, kit) != k0
        elif not moves:
            assert key(as_change, cell, spice, kit) == k0


def test_the_pins_cover_what_the_decks_read_and_a_copy_must_be_repinned(kit, tmp_path):
    from peakcurrent.bench.baseline import Baseline, kit_pins, load_baseline

    base = load_baseline(ROOT / "bench" / "baseline.toml")
    base.verify_kit(kit)
    pins = kit_pins(kit)
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "cornerRES.lib", "resistors_mod.lib",
            ".spiceinit", "psp103.osdi", "sg13g2_stdcell.spice", "sg13g2_stdcell_typ_1p20V_25C.lib"} <= set(pins)
    copy = _mirror(kit, tmp_path, {"libs.tech/ngspice/models/resistors_mod.lib": _append})
    with pytest.raises(KitError, match="libs.tech/ngspice/models/resistors_mod.lib differs from the pinned baseline"):
        base.verify_kit(copy)
    Baseline(base.path, {"kit": {"sha256_16": kit_pins(copy)}}, base.config, base.tolerances).verify_kit(copy)
    fewer = {k: v for k, v in pins.items() if k != "r3_cmc.osdi"}
    with pytest.raises(KitError, match="osdi/r3_cmc.osdi is read by the decks but .* does not pin it"):
        Baseline(base.path, {"kit": {"sha256_16": fewer}}, base.config, base.tolerances).verify_kit(kit)

