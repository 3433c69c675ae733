# warmvt

warmvt characterises sky130 hd standard cells at supplies near and below threshold,
from -40 to 125 C, with forward and reverse bias on VPB and VNB. It extracts the kit's
layouts with Magic, runs the cells in ngspice with their body pins driven, and writes
Liberty libraries under build/lib. The use cases are the corners of
signoff/warmvt.limits.toml, a locked copy of the specification. At each use case the
CI sample is written to build/lib/ci/CORNER.lib (with coldstart.moments.lib beside it
at coldstart), and a22oi_1 and mux2i_1 to build/lib/cells/CORNER.lib, so a design with
cells of both reads both files. One library per use case comes with the release
libraries (unbuilt:release:libraries).

Each folder's libraries carry a name of their own, so that both files of a corner can
be read into one OpenSTA run:

| file | library name |
|---|---|
| build/lib/ci/CORNER.lib and CORNER.moments.lib | warmvt_ci_sky130_fd_sc_hd__CORNER |
| build/lib/cells/CORNER.lib | warmvt_cells_sky130_fd_sc_hd__CORNER |
| build/lib/kit/ss_n40C_1v28.lib | warmvt_kit_sky130_fd_sc_hd__ss_n40C_1v28 |

A folder elsewhere names its files warmvt_FOLDER_sky130_fd_sc_hd__CORNER, after its own
name.

## Commands

| command | what it does |
|---|---|
| `make run` | extracts the six cells, screens every corner, characterises the CI sample (clkinv_8, buf_1, nand3_2 and ebufn_4) into build/lib/ci, one library a corner, samples nand3_2 at coldstart with mismatch, characterises a22oi_1 and mux2i_1 into build/lib/cells, and runs the project's own checks on the CI sample |
| `make test` | runs the tests (`python3 -m pytest -q tests`) |
| `make kit` | characterises the CI sample at ss_n40C_1v28 into build/lib/kit, runs signoff's reference check on it (`signoff run signoff/kit.toml --only reference`) and, with `python3 -m warmvt kit`, draws a histogram of each cell's errors against the kit's tables at tt_025C_1v80 and ss_n40C_1v28 under build/report/kit and writes reports/kit.md |

Both need Python 3.11 and the kit in `$PDK_ROOT`. Install the project in a virtual
environment of its own, so that its packages do not mix with the system's:

    python3 -m venv .venv
    . .venv/bin/activate
    python3 -m pip install -e ".[test]"

The device kit has commands of its own, each writing one report under reports/:

| command | what it does |
|---|---|
| `python3 -m warmvt devices` | sweeps the five FET models of the kit in ngspice and writes their look-up tables to build/lut |
| `python3 -m warmvt fit` | fits the alpha-power law per device, temperature and supply region, with residuals on held-back points |
| `python3 -m warmvt gamma` | checks each fitted gamma against two constant-current threshold runs |
| `python3 -m warmvt bodyhand` | compares the body currents of clkinv_8 at coldstart with A low against a hand sum of its drain and source junction currents, diode and gmin apart |
| `python3 -m warmvt inverter` | compares the fitted closed forms with the test inverter in ngspice |
| `python3 -m warmvt playback` | plays the fitted law and the look-up table back in the test inverter |
| `python3 -m warmvt paper` | recomputes the closed forms of the DTMOS paper at its own parameter set |
| `python3 -m warmvt sigmas` | measures the vth sigma of every device size in the six cells at each corner from 100 seeded instances, into build/mismatch/sigmas.json |
| `python3 -m warmvt montecarlo` | samples mismatch at the ocv points of a library's records, by default nand3_2 at coldstart with 50 samples as in CI, into CELL.mc.json beside the record and reports/montecarlo.md, then rewrites the corner's CORNER.lib with early and late ocv_sigma and writes CORNER.moments.lib beside it |
| `python3 -m warmvt seedrerun` | runs each Monte Carlo record of build/lib/ci again with its base seed plus 10^6 and judges the ratio of the two runs' sigma within a 99 % bootstrap interval |
| `python3 -m warmvt handcheck` | compares the Monte Carlo sigma of nand3_2's rising A input at the middle ocv point with the root sum of squares of its device sensitivities, at every corner of build/lib/ci, 50 samples each |

The steps can also be run one at a time with `python3 -m warmvt extract`, `screen`,
`characterise`, `liberty`, `checks` (which runs `arcs`, `readback`, `limits`, `energy`,
`capacitance`, `unseen`, `between`, `paths`, `lvf`, `bodycurrent`, `bodyhand` and
`mapping`) and `pending`. `between` runs the points where a table was seen to miss
between grid values against direct ngspice and writes reports/between.md.
`bodycurrent` writes reports/body_current.md from the records and refuses a
forward-biased corner whose body current nears junction turn-on. `characterise --cells buf_1`
remakes buf_1 in the CI libraries and keeps clkinv_8 from its record. Any other set of
cells goes to a folder of its own, given with `--out build/lib/NAME`, whose records are
kept under build/char/NAME. A library folder elsewhere gets a record folder named by its
whole path, so two folders never share records. A wrong cell or corner name, an unknown
option, a broken or non-UTF-8 netlist or pending list, or an output folder that cannot be
written stops the command with one line before any simulation starts. A library, and the
records of its cells, are only replaced once every cell of its corner has passed. A check
that fails writes its report under build/report and leaves the committed one in reports/
as it was.

## Settings

| variable | default | use |
|---|---|---|
| `PDK_ROOT` | none | folder that holds sky130A |
| `WARMVT_WORKERS` | the number of cores | worker processes, each with one ngspice instance and one thread |
| `WARMVT_LIBNGSPICE` | found by the loader | path of libngspice.so, where the loader does not find it |
| `WARMVT_CACHE` | build/cache | the job cache, which lets an interrupted build resume |

Only one build runs in a tree at a time. A second one is refused while build/warmvt.lock
is held. Ctrl-C and SIGTERM stop the workers at once and end the command with 130 and 143,
and the sessions that finished stay in build/cache.

## Run times

Measured with `.ci/run` on a clean clone of commit 1e9c3a4 on this machine's 8 cores,
with an empty build folder and cache, while nothing else ran:

| step | wall time |
|---|---|
| `make test` | 3.1 min |
| device kit (`devices`, `fit`, `gamma`, `inverter`, `playback`, `paper`) | 0.4 min |
| build of the CI sample (four cells at five corners), body currents included | 10.8 min |
| Monte Carlo (`sigmas`, nand3_2 at coldstart with 50 samples, `seedrerun`, `handcheck` at five corners) | 1.1 min |
| own checks, `lvf`, `between`, `bodycurrent` and `bodyhand` included | 2.0 min |
| `signoff run signoff/warmvt.toml`, six faults included | 5.0 min |
| `signoff run signoff/moments.toml` | 0.1 min |
| kit histograms (the CI sample at ss_n40C_1v28, `signoff run signoff/kit.toml --only reference`, `kit`) | 3.2 min |
| whole run | 25.8 min |

Of the build's six rounds, the base grid and the two rounds at the 1 % aim ran 70
sessions each, and the three rounds to the bound 14, 10 and 8.

CI's budget is 45 minutes on 8 cores, within the specification's 60. Held to 2 cores
(taskset -c 0,1 and WARMVT_WORKERS=2), a clean clone of commit 3d26860 took 68.5 min
while other runs used the other cores, of which the build took 46.0 min. The
characterisation of `make cells` (a22oi_1 and mux2i_1) took 8.3 min on 8 cores, 55
CPU-minutes, at commit 05dbd0e while nothing else ran. A build that is interrupted with
Ctrl-C ends at once and keeps every session it finished, and a second run reads them from
build/cache.

## Tools

| tool | version | use |
|---|---|---|
| ngspice | 45, as libngspice | every simulation |
| Magic | 8.3 | extraction of the kit's layouts (tcl/extract.tcl) |
| OpenSTA | 3.1 | timed paths (tcl/path.tcl), statistical paths in normal and skew_normal mode (tcl/pocv.tcl) |
| Yosys | 0.69 | mapping a design onto each library |
| `signoff` | 1.6 | the project's sign-off |

InSpice was tried first as the ngspice binding. The release that installs for Python
3.11 fails to import, because it uses an f-string that needs Python 3.12. warmvt
therefore binds libngspice through ctypes itself (warmvt/spice/ngspice.py).

## Sign-off

The machine's `signoff` command is the project's sign-off tool, and warmvt needs it.
Run `signoff run signoff/warmvt.toml` from the project's root after `make run`. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason. It exits with status 0, as does
`python3 -m warmvt checks` when its only failures are misses that signoff/pending
lists, so read the verdict and the list rather than the exit status. The moments
libraries, which OpenSTA's skew_normal mode reads, are signed off apart with `signoff run
signoff/moments.toml`; `make signoff` runs both. .ci/run installs what the project uses,
runs `make test`, builds the CI sample afresh, samples nand3_2 at coldstart and judges
the sampling with `seedrerun` and `handcheck`, runs the gates and both sign-off
configurations, and prints signoff/pending last. a22oi_1 and mux2i_1
are signed off with `make signoff-cells` (`signoff run signoff/cells.toml`) after `make
run`; CI does not run that configuration.

Five libraries are written, not six. The ss_n40C_1v28 corner is left out, because its
kit median misses the specification's 10 % (14.8 % on the extracted netlists, with the
kit's own models giving clkinv_8 14 to 22 % faster than the kit's tables). It stands in
signoff/pending with its measured error, and no release is cut while it does. Its error
against the kit is still measured by `make kit`, which writes the corner's library to
build/lib/kit, a folder that only signoff/kit.toml reads. reports/kit.md gives the
figures of both kit corners.

## Documents

doc/guide.rst is the user guide. doc/design_review.rst keeps the findings of the plan's
design reviews with the test or run that covers each. The reports under reports/ are
short, and each names the command and the commit that made it.
