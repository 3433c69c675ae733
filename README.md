# warmvt

warmvt characterises sky130 hd standard cells at supplies near and below threshold,
from -40 to 125 C, with forward and reverse bias on VPB and VNB. It extracts the kit's
layouts with Magic, runs the cells in ngspice with their body pins driven, and writes
one Liberty library per use case under build/lib. The use cases are the corners of
signoff/warmvt.limits.toml, a locked copy of the specification.

## Commands

| command | what it does |
|---|---|
| `make run` | extracts the cells, screens every corner, characterises the CI cells (clkinv_8 and buf_1) at every corner, writes one library a corner to build/lib/ci, and runs the project's own checks on them |
| `make test` | runs the tests (`python3 -m pytest -q tests`) |

Both need Python 3.11 with the packages of pyproject.toml (`python3 -m pip install -e ".[test]"`),
and the kit in `$PDK_ROOT`. The steps can also be run one at a time with
`python3 -m warmvt extract`, `screen`, `characterise`, `liberty`, `checks` (which runs
`arcs`, `unseen`, `paths` and `mapping`) and `pending`.

## Tools

| tool | version | use |
|---|---|---|
| ngspice | 45, as libngspice | every simulation |
| Magic | 8.3 | extraction of the kit's layouts (tcl/extract.tcl) |
| OpenSTA | 3.1 | timed paths (tcl/path.tcl) |
| Yosys | 0.69 | mapping a design onto each library |
| `signoff` | 1.6 | the project's sign-off |

InSpice was tried first as the ngspice binding. The release that installs for Python
3.11 fails to import, because it uses an f-string that needs Python 3.12. warmvt
therefore binds libngspice through ctypes itself (warmvt/spice/ngspice.py).

## Sign-off

The machine's `signoff` command is the project's sign-off tool, and warmvt needs it.
Run `signoff run signoff/warmvt.toml` from the project's root after `make run`. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason, and that list is printed at the
end of every CI run. .ci/run installs what the project uses, runs `make test`, builds
the CI sample afresh, runs the gates and `signoff run signoff/warmvt.toml`, and prints
signoff/pending last.

## Documents

doc/design_review.rst keeps the findings of the plan's design review with the test or
run that covers each. The reports under reports/ are short and each names the command
that made it.
