# Stand-in ngspice programs for the bad-input tests

Each folder holds an executable `ngspice` that a test puts first on PATH, so the
bench's handling of a misbehaving simulator is exercised in milliseconds:

| folder | what it does |
|---|---|
| `malformed` | prints a result line `@@ zz` that has no point index, exits 0 |
| `repeated` | prints point 0 twice, exits 0 |
| `failing` | prints an error on stderr (a missing model section), exits 1 |
| `silent` | prints nothing, exits 1 |
| `killed` | ends itself with SIGKILL |
| `aborted` | reports an aborted transient on stderr and still prints a result line, exits 0 |
| `tripwire` | must never run: records that it was started (in `$PEAKCURRENT_TRIPWIRE`) and exits 1; used to prove a refusal came before any deck |
