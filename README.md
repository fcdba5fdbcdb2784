# OmniCornerWatch

OmniCornerWatch characterises ASAP7 standard cells in ngspice over supply, temperature, input slew
and load. It fits each timing arc as a smooth surface and writes NLDM Liberty at any (V, T) corner
that you name. Every number comes from the project's own ngspice runs on the kit's netlists and
BSIM-CMG cards. The kit's shipped Liberty is read only for its header (units, thresholds, derate,
index grids), for a first guess of each simulation window, and, through the sign-off, as the
reference that the written tables are compared with.

## Design

Each stage writes a file that the next one reads, so a stage can be run again on its own.

| stage | module | writes |
|---|---|---|
| netlists | `kit.py`, `guard.py` | prepared subcircuits under `build/netlists/` |
| arcs | `arcs.py`, `logic.py` | truth table from a DC run, function strings, arcs with sense and side states |
| simulation | `ngspice.py` (decks), `spice.py` (pool and cache), `measure.py`, `decks/` | delay and slew per point, cached under `build/cache/` |
| sampling and fit | `sampling.py`, `surface.py`, `characterise.py` | `build/surfaces/<process>/<flavour>/<cell>.json` |
| store | `store.py` | reads, checks and chooses surface and baseline files for every later stage |
| Liberty | `liberty.py` | `build/lib/<set>/cornerwatch_<flavour>_<corner>.lib` |
| report | `report.py`, `histogram.py` | `build/reports/<set>/` |
| mapping | `mapping.py`, `synth/` | mapped netlists under `build/map/<set>/`, `build/reports/<set>/mapping.md` |
| baseline | `baseline.py` | `baselines/<set>/<process>/<flavour>/<cell>.npz`, committed for the whole set |

A kit cell is taken from its flavour's `.sp` file with the parasitic subcircuits that it calls,
and three edits make it run in ngspice with OSDI: device names gain a leading `N`, the `W=` value
is dropped, and resistors below 0.05 ohm are raised to 0.05 ohm. The device cards come from one
table in `kit.py`. A separate flavour guard checks every card against the cell's name suffix
before anything is simulated.

Arcs come from the cell's truth table, which a DC run of every input vector gives, and the
function written for an output is the one in `config/cells.toml` once the table matches it on
every vector (`(A ^ B)` for XOR2). An input whose sensitising side states all switch the output
the same way gives one arc without `when`, and at each point that arc carries the slowest of its
side states (MAJIxp5 has two for each input, AOI22xp5 three). An input that switches the output
both ways gives one arc per sense, each with the `when` of its own side states, as the kit writes
XOR2xp5: `A` is positive unate under `!B` and negative unate under `B`.

One ngspice session runs a batch of points of one cell, related pin, side state, model file and
temperature (`.temp`, in Celsius). Supply, slew and load change inside the session with
`alterparam` and `reset`. The related pin rises and then falls in one transient, and every output
is loaded and measured. Delay runs from 50 % of the supply on the input to 50 % on the output, and
slew is the 10 to 90 % time divided by the derate, with the thresholds read from the shipped
Liberty header. Each output threshold is taken at its last crossing in the edge's direction, after
which the output stays on its new side. At low supply a fast input edge can pull a light output
across the 90 % level before the output moves: XOR2x1 R at 0.405 V and -40 C, with A low and B
falling in 6.5 ps into 0.75 fF, dips to 0.348 V before it falls, so Y crosses 0.3645 V three
times, while 50 % is crossed once (delay 151.6 ps, last 90 % to last 10 % 51.1 ps, as a plain
`.meas` deck with `FALL=LAST` gives). Such a dip is recorded, as how far the output had moved from
its starting level when it last turned back, in percent of the supply, and the report lists per
arc the points that dipped and the deepest. A point whose output does not settle within 10 % of
the rail, or whose last crossing goes the wrong way, fails. Before the input falls, each output must lie within 0.1 % of the supply of the
level at which it settles, which an operating point with the related pin held high gives before
the transient. That level is not the rail itself: leakage holds NAND2xp5 SL 0.8 mV off ground at
0.40 V and 125 C.

The window of a point gives the rising input its ramp, 4 delays and 3 output slews, and the
falling input its ramp, 2 delays and 2 output slews. For the first design these come from the
kit's tables of the same process (TT, SS or FF), scaled by (V_nom / V)^2 from that table's
nominal supply, and after it from the surfaces. The maximum step is a fortieth of the
expected output slew, and at most 2 ps, or a fortieth of the input ramp where that is longer,
at most 4 ps. A fast input into a slow output needs the finer step. An operating point may take
1000 Newton iterations (`itl1`), because MAJIxp5 R finds none within ngspice's default of 100 at
0.45 V and -40 C; the sign-off runs with the same option. A point that fails is rerun once with
twice the window and half the step, unless its operating point failed, which a longer window
cannot change.

An input ramp that the step would cross in fewer than 16 time points is written as a
piecewise-linear ramp of 16 segments, so that ngspice places a time point at each corner. Without
it AOI22xp33 R A1 on SS at 0.445 V, 0 C, 5.05 ps and 0.481 fF read cell_rise 0.224 ps under its
0.1 ps run (limit 0.277 ps) at a 2 ps step; with it the two are 0.020 ps apart. A finer step
everywhere would cost 43,000 steps a point on AOI22xp5 L at 6 ps.

A run's start fails when its operating point does not converge, when an output lies more than 10 %
of the supply off the rail of its input state, or when the supply or an input source carries more
than 1 mA; the deck tests all three after each `op`. Where the plain start fails, the run goes
through its cell's start ladder, and the first aid whose own start does not fail gives its value:

1. the warm start: the same run at the first warmer temperature of 25, 75 and 125 C whose
   operating point converges, then the run started again from a `.nodeset` of every node of that
   operating point (the nodes inside the kit's `PM_` subcircuits, named with a `%`, are left out,
   because with them AOI22xp5 R at 0.51 V and -40 C failed again);
2. `.option klu rshunt=1e12`;
3. `.option rshunt=1e12`;
4. `.option klu`;
5. the DC continuation: the input swept from the supply to 0 V in a `dc` run from the converged
   held-high operating point, and the transient's operating point held at its end point (`.ic`).

The order and each cell's aids come from `cornerwatch start-aids` (`doc/results/start_aids.md`).
It runs the recorded failed runs again with each aid alone, and measures each aid's change of delay
and slew at cold points (-40 C, 0.40 to 0.50 V) where the plain start converges, against the plain
start's value, or, where two aids that share no change agree within 0.01 ps and the plain start lies
further from them, their mean. An aid that moves a cell's results by more than 0.05 bound units is
left out of that cell's ladder (`config/start_aids.toml`, written by the command); a cell with no
recorded failed run takes the warm start alone, as before the ladder. The warm start comes first
because it changes neither the circuit nor the solver and is the start of every committed baseline
and of the CI sample, so every run that it converges keeps its value; the others follow by the
failed runs that each converged. Each run that the plain start failed is recorded in the surfaces
and baseline files with the aid that started it, or with the last reason where none did. A run that
no aid starts stays failed and is never valued. A supply ramp with `uic` is not used, because it
leaves a floating node where the ramp put it.

A job's `processes` list chooses the model files: `tt`, `ss` and `ff` are the kit's `7nm_TT.pm`,
`7nm_SS.pm` and `7nm_FF.pm`. Each process is characterised on its own, over the same (V, T,
slew, load) domain, with its own surfaces (`build/surfaces/<process>/`), cache keys (the model
file is part of each key) and playback. A corner's process picks the surfaces that write it. A
corner on a process that the job does not list, a process whose surfaces were never written, and
a surface file read for a process other than its own are refused with a message that names the
process. A characterisation prints, for each process and round, the points done and at most
left with the time left at the rate so far, and every tenth of a large batch of sessions.

A related pin's points depend only on its cell, pin, budget, model file and seeds, not on the
other cells of its job or on the host. The Makefile pins OpenBLAS to its Haswell kernels
(`OPENBLAS_CORETYPE`) and numpy to its AVX2 ones (`NPY_DISABLE_CPU_FEATURES`), and
`pyproject.toml` pins numpy, scipy, scikit-learn and spicelib to exact versions. On the SS part
of the CI sample, numpy's AVX-512 kernels round exp and log otherwise than its AVX2 ones and took
other points on 2 of 12 pins (NAND2xp5 L A from its 197th point, INVx1 SL A from its 288th).

The first design of each related pin is a scrambled Sobol set with temperature on an eight-rung
ladder, and 16 points 1 % inside the corners of the (V, slew, load) box on the end rungs. Each
later round adds the candidates where the surfaces are least certain. Before a round's batch joins
the fit, the surfaces fitted without it are compared with its measurements, and the worst error
over every arc and quantity of the pin is its batch error. A related pin stops once its batch
errors of two rounds in a row are both under 0.4 of the bound, or at the point cap. After the first
design, a side state that is the slowest at none of its points for any arc and quantity, and
lies more than 0.6 of the bound under the slowest at every one, is dropped from the later rounds
of its pin; a state with a failed point is kept. Playback and the fine-step check still run
every side state. A candidate's score is the
posterior spread of each surface in bound units, raised where that spread is too small: it is
multiplied by the root mean square, over the 8 nearest fitted points, of each point's
leave-one-out residual over its own leave-one-out spread, where that exceeds 1. The kernel's
long length scales make the spread alone nearly even over the box, so without this the rounds
missed the bend where the output slew turns from load-bound to input-bound at a slow input,
low supply and light load. Each surface is a
Gaussian process on asinh(q / 40 ps) over the scaled inputs ln(V - 0.15 V), T, ln(slew) and
ln(load). Its kernel is searched on the first fit, whenever the points have grown by half since
the last search, and once more before the surface is written, each time from the default kernel
and from the last one, and the likelier of the two is kept. Between searches only the weights
are solved again.

Every arc is then played back in ngspice at points that no fit saw: a second Sobol set, the 16
corners of the domain and any fixed case of `config/playback.toml`. The error is counted in bound
units, |fit - ngspice| / max(5 % of ngspice, 2 ps), so that 1.0 is the specification's bound. An
arc whose worst playback error is above 0.6 is left out of every library and stands in
`signoff/pending` with its measured error. Its cell is then left out whole, because a mapped
design would use the cell with an untimed arc.

The Liberty grids start from the kit cell's own `index_1` and `index_2`. Bilinear interpolation
is judged against the surface at every interval midpoint and grid-cell centre, and while a table
misses by more than 0.2 bound units, the interval that misses most takes one point, placed where
the interpolation misses most along it, up to 16 points an axis. A table that still misses is
written, and the liberty stage prints its library, cell, arc, table and figure. The report lists
it in `interpolation.md`, and it must stand in `signoff/pending` as
`interpolation:<set>/<library>/<cell>/<arc>/<table>`. Input pin capacitance is the charge drawn
from the input source over a full swing, divided by the swing, at the corner's supply and
temperature. It is taken under one side state, the first of the pin's first arc, at 20 ps input
slew and the smallest `index_2` load; the larger of the rise and fall figures is written as
`capacitance`, and each as `rise_capacitance` and `fall_capacitance`. It is not the largest over
the pin's side states, as the kit's Liberty writes it: XOR2x1 B and FAx1 CI draw more in their
other states.

## Installing

You need the machine's tools on `PATH`: `ngspice` 45 with `bsimcmg.osdi`, OpenSTA (`sta`), Yosys,
Python 3.11, and `signoff`. The ASAP7 kit is read from `$PDK_ROOT/asap7` (default `/opt/pdk`) and
its Liberty and LEF from `$FLOW_HOME/platforms/asap7` (default `/opt/orfs/flow`). The Python
packages (numpy, scipy, scikit-learn, spicelib, matplotlib, distributed, pytest) are installed into `.venv` by the first
`make` command. The Makefile sets `OPENBLAS_CORETYPE=Haswell`, because the rounds of a
characterisation choose their points by floating-point ranking, and another OpenBLAS kernel
chooses other points and so writes other tables than the committed CI libraries.

## Running

| command | what it does |
|---|---|
| `make run` | the main job, `config/default.toml`: the twelve cells of the CI sample on the TT, SS and FF model files, written at the five corners of `config/corners.toml` (tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c, tt_0p45v_m40c, tt_0p45v_125c), at the full budget, then their inversion map on TT and the timed chain at the five corners |
| `make signoff` | `signoff run` on what `make run` wrote (`signoff/cornerwatch_default.toml`, with the kit comparison at all three shipped corners), then the kit error histograms of that run in `build/reports/default/` |
| `make check` | everything CI does: tests, netlist guard, the CI sample afresh on TT, its Liberty, its baseline files (written to `build/baselines/` and read back), the playback report, `signoff run`, the timed chain, the mapping check, the histograms and the inversion map; then the same, without the map, for the mapping cells on SS and FF (`config/ci_ffss.toml`, `signoff/cornerwatch_ffss.toml`) |

`make run` writes the libraries to `build/lib/default/`, and the playback reports (one a process)
and the mapping report to `build/reports/default/`. `make signoff` adds the kit error histograms
there. `make signoff JOB=config/ci.toml` and `JOB=config/ci_ffss.toml` sign off the CI jobs. You
can name another job with `JOB=config/ci.toml` and other corners with `CORNERS=...`. Corners are
listed in `config/corners.toml`; a corner outside the characterised domain (0.40 to 0.90 V, -40
to 125 C) is refused.

`CELLS=...` narrows only the characterisation. The Liberty, report, mapping and inversion stages
of `make run` take every cell of the job that has surfaces on each of the job's processes, fitted
at the job's budget, so a family characterised later is added to the libraries and replaces
nothing. Each cell of the job without such surfaces must stand in `signoff/pending` as
`cell:<set>/<cell>`, or the report stage fails. Every job writes its surfaces to the same
place, `build/surfaces/<process>/<flavour>/`, and each file records its budget, so a CI run's
320-point surfaces are never written into a full job's libraries.

### The whole set

`config/full.toml` holds the 57 cells of the specification (the five families and INVx1 and
NAND2xp5 in all three flavours) on the three model files at the five corners, at the full budget.
It is more than one machine can run in a working day, so you characterise it family by family:

```
make run JOB=config/full.toml CELLS=BUFx2_ASAP7_75t_R,BUFx3_ASAP7_75t_R,...
make signoff JOB=config/full.toml
```

`PROCESSES=ss` (or `tt,ff`) narrows the characterisation to some model files of the job, so
that a 2-core session can run one model file and commit its baseline files as it ends. The
libraries go to `build/lib/full/`, the reports to `build/reports/full/`, and each
characterisation adds a record to `build/reports/full/cost.json` and writes `cost.md` beside it
again, with each run's points simulated, points from the cache, wall time, core-hours and split
by stage (see Cost of a characterisation). `signoff/cornerwatch_full.toml` signs off the cells
written so far; its `[library]` list gains a family once that family is written. `cornerwatch
run JOB` runs the same stages as `make run` in one command.

`cornerwatch replay JOB --cells ... --processes ...` runs every point that a cell's surfaces or
baseline record as failed again, on every side state of its pin and with the start of the code in
use, and plays it back against those surfaces (`build/reports/<set>/replay_<process>.md`).

Other targets are `make check-netlists` (the flavour guard over every cell of
`config/cells.toml`), `make lib` (characterise and write Liberty only), `make report`,
`make map` (the mapping check alone, on the libraries a job has written), `make inversion` (the
inversion map alone, on a job's characterised cells), `make baseline` and `make assemble` (see
Baselines), `make bench` and `make pending`.

The twelve cells of `make run` and of the CI sample on TT are these, so that every library
written can map logic. On SS and FF, CI characterises only INVx1, NAND2xp5 and BUFx2 of each
flavour.

| flavour | cells |
|---|---|
| R | BUFx2, INVx1, NAND2xp5, MAJIxp5 |
| L | BUFx2, INVx1, NAND2xp5, AOI22xp5 |
| SL | BUFx2, INVx1, NAND2xp5, XOR2xp5 |

### Baselines

A session's `build/` does not outlive its machine, so each characterised cell of the whole set is
kept as a committed baseline file, and the whole set's libraries and reports are written from
those files. A file holds one cell on one model file, `baselines/<set>/<process>/<flavour>/<cell>.npz`
(numpy's compressed archive, read with `allow_pickle=False`), and contains these fields.

| field | contents |
|---|---|
| `version` | format version, now 2; a file of version 1 is still read, its warm starts as aid `warm T` |
| `meta` | JSON text: cell, process, flavour, family, set and budget; inputs, outputs and functions; kit index grids; every arc with its related pin, sense, `when`, `sdf_cond`, playback figures, points at the stop, dips and status; failed points and each run that the plain start failed, with the start aid that started it or the last reason (`starts`); the run's name, project commit and the seven cache-key digests (the deck templates with the decks that the writer renders from them at fixed points, prepared netlist, model file, `.spiceinit`, `ngspice -v`, `bsimcmg.osdi`, `measure.py`) |
| `pin<k>_inputs` | scaled (V, T, slew, load) of the related pin's fitted points |
| `surface<k>_points` | indices of a surface's points among its pin's |
| `surface<k>_targets` | the fitted asinh(q / 40 ps) at those points |
| `surface<k>_kernel`, `_scale`, `_box` | amplitude, four length scales and noise; offset and spread; domain box (float64) |
| `grid<k>_index_1`, `_index_2` | the grids of an arc in the run's own library at a corner of the job |
| `capacitance<k>` | rise and fall capacitance of each input pin at a corner of the job, in fF |

Inputs and targets are stored in float32. The weights are not stored: the reader solves them
again in float64. `make baseline JOB=config/full.toml` writes the files of every cell that the
job's last characterisation fitted on each model file, after its liberty stage, and prints each
file's size. It then reads each file back, rebuilds every table of the job's corners on the stored
grids, and stores in float64 any surface with an entry that differs from the run's by more than
both 0.001 ps and 0.01 %. A cell with an arc left out is written with that arc's status and
measured error, so that its libraries leave it out as the run's did.

A cell that a model file's session characterises before the job's other model files have it is in
no library yet, so its file is written with no grids or pin capacitance. Once the cell is written,
the liberty stage reads that file, refines its grids and measures its pin capacitance in ngspice,
and the next `make baseline` gives the file those grids and that capacitance from the libraries
written from it. The surfaces' arrays stay as stored, and the tables are checked to be the same
before and after. A library record from another run or another file stops the stage, and the
file is left as it was.

Every stage that reads surfaces (liberty, report, map, paths and the inversion map's 4-D roots)
takes a cell on a model file from `build/surfaces/<process>/` when it is there at the job's
budget, and from the baseline otherwise. A session that characterises one model file therefore
never hides the baselines of the other two. From a baseline, the liberty stage uses the stored
grids and pin capacitance of a corner of the same name, supply and temperature, and runs no
ngspice. Each report ends with a table of every cell's source, its run and commit, and any of the
seven inputs whose digest differs from this machine's. The deck digest covers three decks that the
writer renders for the cell at fixed points (a straight ramp, a segmented ramp and a seeded start),
so a cell built under an older step rule, stimulus or start shows `deck` there. A baseline with a differing input is still
read, because it is the committed result of its run. A truncated or garbled file, a wrong version,
a missing or misshapen array, a non-finite value, an object array, or a cell or pin that the kit
lacks stops the stage with the file and the field, and nothing is written in its place.

A session that characterises a family of the whole set commits its cells' files:

```
make run JOB=config/full.toml CELLS=...
make baseline JOB=config/full.toml
git add baselines/full
```

A family's run on a model file also characterises the INVx1, NAND2xp5 and BUFx2 of each of its
flavours that neither `build/` nor the baseline holds there, because mapping needs them.
On a fresh clone, `make assemble JOB=config/full.toml` writes the whole set's libraries and
reports from the committed baselines with no characterisation (liberty, report, map and paths),
and `make signoff JOB=config/full.toml` signs them off.

### Distributed runs

You can send the ngspice sessions of `make run` to a Dask cluster instead of the local pool.
Start the scheduler on one machine with this command.

```
DASK_DISTRIBUTED__SCHEDULER__ALLOWED_FAILURES=2 dask scheduler
```

Then start a worker on each machine that is to run sessions, with N the number of sessions that
it runs at once, usually one a core.

```
dask worker tcp://HOST:8786 --nthreads N --nworkers 1
```

Each worker machine needs the kit at the same `$PDK_ROOT` as yours, `ngspice` 45 with
`bsimcmg.osdi`, and this project installed at the same commit. Then run
`make run SCHEDULER=tcp://HOST:8786`, or `cornerwatch run JOB --scheduler tcp://HOST:8786`.
Your machine keeps the sampling, the fits, the cache and every file. A worker runs each session
in a folder of its own under its local directory, removes the folder afterwards and sends back
only the measured numbers.

Each result carries the digests of the seven inputs of its cache key (the deck, the prepared
netlist, the model file, `.spiceinit`, the output of `ngspice -v`, `bsimcmg.osdi` and the
measurement module), and the worker computes them from its own files. A result is used and cached only when
all seven equal yours. Otherwise the refusal is printed with the worker and each input that
differs, and the session goes to a worker not refused yet, at most twice. Where none is left, its
points fail with that reason. The deck and `.spiceinit` hold the paths of the
model file and of `bsimcmg.osdi`, so a kit at another path is refused even when its files are
the same.

When a worker is lost, the scheduler runs its sessions again on other workers, at most twice.
That is what the `ALLOWED_FAILURES=2` setting does, and a scheduler with another setting is
refused when you connect. A session that is lost on all three tries gives failed points with the
reason. No failure that comes from the cluster is cached, and such a point is not rerun with
a longer window, because its window was not the cause. A scheduler that does not answer is an error after three connection
attempts of 5 s each.

BUFx2 R and INVx1 L of the CI job, characterised at 8e9ff42 through a scheduler and one worker of
4 threads on one machine, gave surfaces and playback figures identical to those of the local pool
in the clean-clone CI run of 1058100 (722 points in 58 s).

## Sign-off

The project needs the command `signoff`, which is installed and tested on the machine. It reads
every written library with OpenSTA and Yosys, re-simulates delays and slews on and between grid
points, compares the tables with the kit's own at the corner that the kit ships, checks the
committed libraries against the rebuilt ones, and plants the project's faults. Each configuration
is run whole:

| configuration | signs off | kit comparison at |
|---|---|---|
| `signoff/cornerwatch.toml` | the CI sample on TT (`build/lib/ci/`, committed in `lib/ci/`), with the planted faults | tt_0p70v_25c |
| `signoff/cornerwatch_ffss.toml` | the CI mapping cells on SS and FF (`build/lib/ci_ffss/`, committed in `lib/ci_ffss/`) | ss_0p63v_100c, ff_0p77v_0c |
| `signoff/cornerwatch_default.toml` | what `make run` wrote (`build/lib/default/`) | all three |
| `signoff/cornerwatch_full.toml` | what the full job has written so far (`build/lib/full/`) | all three |

The first and the last two include the locked limits in `signoff/cornerwatch.limits.toml`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending` with its reason.

The project's own checks cover what the sign-off does not judge: the surface playback, the
fine-step check of the measurement, the flavour guard, the mapping check, and the agreement of
`signoff/pending` with the arcs and libraries that were left out.

## Mapping

Yosys maps a 4-bit adder with carry in, carry out and a parity output (`synth/adder4_parity.v`)
with each library written, by `abc -liberty` and with no other cell source (`synth/map.ys`).
Before ABC is called, the check confirms that the library holds INVx1, NAND2xp5 and BUFx2 of its
flavour, because ABC cannot map logic without them. A library that lacks one of them because the
cell was left out is not mapped, and its row `mapping:<set>/<library>` must stand in
`signoff/pending` beside the cell's own row. Any other missing cell, a Yosys error or a line of
Yosys's statistics that the check cannot read fails it.

The check fails unless every mapped cell comes from the library. It then proves the mapped netlist
equal to the RTL with a SAT miter over the cells' Liberty functions (`synth/prove.ys`); a proof
that finds a counterexample or gives no verdict fails. The report,
`build/reports/<set>/mapping.md`, gives the cell count and area of each mapped design.

## Timed paths

`cornerwatch paths JOB` (a stage of `make check` after the TT sign-off, and the last step of
`make run`) times a chain of written cells in OpenSTA and simulates the same chain in ngspice at
each corner of the job. BUFx2 R drives a 10-segment RC ladder (1 kohm and 5 fF in all) into
AOI22xp5 L A1, then XOR2xp5 SL A, MAJIxp5 R A and BUFx2 SL into 4 fF, so three flavours meet in one
path. The path input has a 20 ps straight ramp and both its edges are timed. The chain is defined
once in `chain.py`, and both sides are written from it.

| part | file | what it does |
|---|---|---|
| netlist and SPEF | `sta.py` | Verilog of the chain with its side inputs as primary inputs, and the wire's SPEF (`*D_NET` with `*CONN`, `*CAP` and `*RES`) in the units of the written Liberty |
| OpenSTA | `sta/chain.tcl` | reads the three libraries of the corner, the netlist and the SPEF, holds the side inputs by `set_case_analysis`, reports both path delays with each stage's slew and load, and writes the SDF |
| SDF round trip | `sta/sdf.tcl` | a second session reads the netlist, the libraries and that SDF with no SPEF, and must report the same path delays within 0.1 ps |
| ngspice | `pathsim.py`, `decks/chain.sp` | the chain from the prepared kit netlists with the same ladder, load and ramp, every case of a corner in one session, measured with the characterisation's crossing code |
| slew study | `sta/slews.tcl`, `sta.py` | sessions of the SPEF chain that report each stage's `report_dcalc` and give chosen stage outputs a slew by `set_assigned_transition` |
| gate and report | `paths.py` | STA against the slowest ngspice combination, and `build/reports/<set>/paths.md` |

OpenSTA holds A2 high, B1 and B2 low and the MAJIxp5 side pins B low and C high. The XOR2xp5 SL
arcs carry `when` and, beside it, the `sdf_cond` that the kit writes (`~B` beside `!B`), and the
chain is timed once with XOR2 B low and once with B high, so each sense of XOR2 A is checked.
Without `sdf_cond`, `write_sdf` gives both senses an `IOPATH A Y` entry with no `COND` and
`read_sdf` gives the last one to both. The AOI22xp5 and MAJIxp5 arcs carry no `when`, and their
tables hold the slowest side state, so ngspice runs every sensitising combination of their side
pins (3 for AOI22 A1 and 2 for MAJI A, 6 in all) in each XOR2 sense, and OpenSTA is compared with
the slowest combination of each input edge. The report gives every combination, the path delay
from both, the error, the SDF session's delay and the delay of each stage from both, so that a
miss can be placed on a cell or on the wire.

OpenSTA gives a pin the largest slew of every arc into it, also of an arc that the case disables:
with XOR2 B low the path report gives u3/Y the slew of the `when B` arc read at A's other edge,
and an arc from a held side pin (MAJIxp5 B or C, at zero input slew) can set u4/Y. No OpenSTA 3.1.0
variable or command tried keeps such a slew out (`sta_cond_default_arcs_enabled` 0 or 1, and
`set_logic_zero` in place of `set_case_analysis`, in `tests/test_sta.py`). The report's slew
study gives, for every stage, the slew that OpenSTA propagates, the slew of the arc that the case
enables at the same input slew and load (the `report_dcalc` arc whose edges are the path's, its
driver waveform slew), and the 10 to 90 % time of the stage's output net in ngspice's slowest
combination. A second timing then gives each stage output whose enabled arc differs its enabled
slew by `set_assigned_transition`, stage by stage from the path input with each next stage read
again at the slews so given, and reports OpenSTA's path delay of that session beside its own
(DR-44).

The error of each path must be within 10 % of ngspice (the specification's bound over whole timed
paths), and the report gives its worst beside the goal of 5 %; the bound is on OpenSTA's own path
delay, not on that of the slew study. A miss fails the stage. So does any
Warning or Error line in an OpenSTA log, a log line that the check cannot place, a missing report
section, a SPEF whose `*CAP` or `*RES` names a node that is neither a `*CONN` pin nor an internal
node of its net, a missing SDF, an SDF session that leaves an arc without annotation, and an
ngspice case whose output does not cross 50 % exactly once. A job that does not write every cell
of the chain cannot time it: its paths stage writes a report that says so and needs the row
`paths:<set>/chain` in `signoff/pending`; the full job writes the chain's cells since XOR2xp5 SL
and MAJIxp5 R were characterised on the three model files.

The whole set also times the adder chain, whose chain value in `chain.py` adds one stage before the
last buffer: MAJIxp5 R Y drives FAx1 L A, and FAx1 L SN drives BUFx2 SL. FAx1 CON carries a stated
2 fF. OpenSTA holds FAx1 B and CI by `set_case_analysis`, B low with CI high where they differ (SN
follows A) and both low where they agree (SN inverts A), so with the two XOR2 senses the chain has
four senses. ngspice runs both side states of each FAx1 sense, (B, CI) = (0, 1) and (1, 0) or
(0, 0) and (1, 1), at each of the six AOI22 and MAJI combinations, 48 cases a corner, and OpenSTA
is compared with the slowest of each sense. The adder chain is timed at every corner whose
libraries hold FAx1 L, and each other corner of the job needs its row `paths:<set>/adder/<corner>`
in `signoff/pending`. A chain case whose operating point fails is started from the same case at a
warmer temperature, as characterisation starts a point (DR-58). `sdf_cond` is written with no
blank beside `&`, because OpenSTA 3.1.0's `read_sdf` matches no arc to `(B & ~CI) | (~B & CI)`
(DR-57).

## Kit comparison

At each corner that the kit ships (tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c) the sign-off compares
every delay and slew entry of the written tables with the kit's table of the same arc, and writes
each entry to `build/signoff/<configuration>/models/reference.<corner>.csv`. `cornerwatch
histogram` reads that file and writes, per corner, `kit_error_<corner>.md` with the median and the
histogram of each flavour and table kind (cell_rise, cell_fall, rise_transition,
fall_transition) and the median of each cell, the same histograms as `kit_error_<corner>.png`
(drawn with matplotlib), and `kit_error_summary.md`, the median per flavour and corner.

## Temperature-inversion map

`cornerwatch inversion JOB` (`make inversion`, and the last step of `make run`) finds, for each
arc and output edge of the job's cells on TT, the supply at which g(V) = delay(V, 125 C) -
delay(V, -40 C) changes sign. Each arc is simulated at 20 ps and the kit cell's fourth load index
on a 50 mV grid from 0.30 to 0.90 V, at -40 C and at 125 C, with a 1 ps maximum step and reltol
1e-4 (the supplies below 0.40 V get their windows from the line's own delays above them). Each
temperature's delay is a cubic spline of ln(delay) over supply, and g is their difference. Near
each sign change the line is refined: brentq gives the spline's root, ngspice is run there, and
the root counts as known once |g| there over the slope is under 5 mV. Every root is then found
again by bisection in ngspice from the bracket of its first line (50 mV, wider where a grid supply failed), simulating both temperatures at each
trial supply until the bracket is narrower than 2 mV (at most 16 trials; a trial whose run fails is moved off the middle). At the bisection root
both temperatures are run again at half the step and a tenth of the reltol, and the change of g
over the slope must stay under 5 mV. Where the finer run finds no operating point, its
transient starts from the standard run's: every node is held at the standard run's converged
voltage (`.ic`) while the operating point is solved, and the report says so. At -40 C MAJIxp5 R
finds no operating point at reltol 1e-5 with B or C as the related pin, because a node of its
pull-down stack is held only by leakage. The two roots must agree within 20 mV. An arc edge that
misses either is left out of the map and must stand in `signoff/pending` as
`inversion:<set>/<cell>/<arc>/<edge>`; any other miss fails the command. Beside each root the
report gives the root of the 4-D surfaces (0.40 to 0.90 V only) at the fourth, the smallest and
the largest load index.

The report, `build/reports/<set>/inversion.md`, also gives the largest agreement error per
flavour, the sign of the temperature coefficient at each supply of `config/corners.toml` per
flavour and arc with the supplies where the flavours disagree marked, and the error that a linear
derate from tt_0p70v_25c (one supply and one temperature factor, each the 4-D surface's relative
slope there) makes against ngspice at 0.45 V, -40 C and 125 C. `inversion_<flavour>.png` plots
g(V) of every arc of a flavour.

## Configuration

| file | holds |
|---|---|
| `config/cells.toml` | families, cells and their expected functions |
| `config/domain.toml` | supply, temperature ladder and slew range |
| `config/corners.toml` | named corners: process, supply, temperature |
| `config/default.toml` | the job of `make run` and its budget |
| `config/ci.toml` | the CI sample on TT and its budget |
| `config/ci_ffss.toml` | the CI mapping cells on SS and FF and their budget |
| `config/full.toml` | the whole set on TT, SS and FF at the five corners, full budget |
| `config/playback.toml` | fixed playback cases |

A budget gives the first design, the round size, the point cap and the playback count of each
related pin. The full run uses 128, 48, 640 and 48; CI uses 64, 32, 320 and 24.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| L-flavour cell bound to SL device cards | `tests/faults/l_cell_on_sl_cards.patch` | `make check-netlists`, whose message names AOI22xp5_ASAP7_75t_L and its arcs |
| temperature passed in kelvin | `tests/faults/temperature_in_kelvin.patch` | the sign-off's arcs check on BUFx2_ASAP7_75t_R at tt 0.45 V -40 C |

## Results

The CI run writes its playback, kit error and mapping reports to `build/reports/ci/` and
`build/reports/ci_ffss/`, and `make run` with `make signoff` to `build/reports/default/`.
`doc/results/` keeps those of the runs named in each file: `ci/` and `ci_ffss/` of a clean-clone
CI run, `default/` of a `make run`, and `full/` of the full job with `cost.md` of its characterisation.
`ci/cost.md` and `ci_ffss/cost.md` are those of the clean-clone CI run of fb71ba5, whose rows
name it, and `default/cost.md` that of `make run` at 0c50f12, written before rows named their run
or held a split. `full/cost.md` is written by `cornerwatch cost` from `full/cost.json`. Its rows
named "earlier run, no split recorded" are the full job's runs before the split, in this order:
the buffer family at 8ca2706 from an empty cache and again at 2d8d10c from that run's cache, the
AOI22 family at 7209d7b, the XOR2 and majority runs at 668baaa and 67bdaa2, each partly from the
cache of a stopped first attempt, the repairs at 066a1c5, and the XOR2 family's last runs and the
majority family's TT run at 5581db3. Its named rows are the runs of the cost split (see Cost of a
characterisation). The other reports of
`full/` cover every written cell, written from the baseline files at 02b49b7;
`full/baseline.md` is that of the buffer family's files, `full/baseline_aoi22.md` that of the
AOI22 family's, `full/baseline_xor2_majority.md` that of the first XOR2 and majority cells',
`full/baseline_repair_*.md` those of the repairs and `full/baseline_xor2x2_tt.md`,
`baseline_xor2_ss.md` and `baseline_xor2x2_ff.md` those of the XOR2 family's last runs,
`full/baseline_xor2_completed.md` that of the 19 XOR2 files completed with their libraries' grids and
`full/baseline_majority_tt.md` that of the majority family's TT run.

### make run

`make run` at commit 0c50f12 on 8 cores from an empty cache (2026-12-20) characterised the twelve
cells on each model file at the full budget, and its later stages ran at 1058100. Nothing else ran
on the machine during the characterisation. Core-hours are the CPU time of the characterisation,
fits included, as `build/reports/default/cost.md` gives them.

| model file | wall time | points simulated | core-hours | median points a pin (21 pins) | failed after a rerun | arcs left out | worst playback of an arc written |
|---|---|---|---|---|---|---|---|
| 7nm_TT | 596 s | 20163 | 1.00 | 528 | 2 | none | 0.44 (XOR2xp5 SL B to Y under `!A`) |
| 7nm_SS | 548 s | 19426 | 0.91 | 528 | 1 | none | 0.37 (XOR2xp5 SL B to Y under `!A`) |
| 7nm_FF | 538 s | 20018 | 0.89 | 528 | 0 | none | 0.43 (XOR2xp5 SL B to Y under `!A`) |

The characterisation took 2.80 core-hours, 1682 s on 8 cores (3.74 core-hours as wall time times
cores). At 8642ff0 it took 2,647 s on 6 cores (4.4 core-hours as wall time times cores), and the
target of 2.6 is not met (`release1:perf:make-run` in `signoff/pending`). Pins stopped between 288
and 640 points. No side state of AOI22xp5 L, MAJIxp5 R or XOR2xp5 SL was dropped, because each was
the slowest somewhere in the first design. Every library holds all its cells. Yosys mapped the
adder with all 15 libraries and each mapped netlist was proved equal to the RTL, every table met
its interpolation share, and `make signoff` ended SIGNOFF PASS. The median error against the
kit's tables, from the sign-off's reference files:

| flavour | tt_0p70v_25c | ss_0p63v_100c | ff_0p77v_0c |
|---|---|---|---|
| R | 2.77 % | 3.55 % | 2.22 % |
| L | 2.07 % | 2.73 % | 1.69 % |
| SL | 1.93 % | 2.50 % | 1.51 % |
| all | 2.23 % | 2.88 % | 1.81 % |

The timed chain on these libraries, written again with `sdf_cond` by the liberty stage of this
tree, came within 10 % at all five corners in both XOR2 senses and both input edges: OpenSTA was
2.59 % to 5.54 % slower than the slowest ngspice combination, the worst at ff_0p77v_0c with XOR2
B low and a rising input (73.213 against 69.368 ps), and every SDF session agreed with its SPEF
session within 0.0001 ps (`doc/results/default/paths.md`).

The median of SL at ss_0p63v_100c, taken again from the 2740 rows of the reference file with `awk`
and `sort`, is 2.5013 %, as the report gives (2.50 %).

### The whole set: buffer family

`cornerwatch characterise config/full.toml` with `--cells` the 21 buffers (BUFx2 to BUFx8 in R,
L and SL) and INVx1 and NAND2xp5 of each flavour, at commit 8ca2706 on 8 cores from an empty cache
(2026-12-21), characterised the 27 cells on the three model files. The surfaces of the earlier
run at 0c50f12 had gone with its machine, so the family was characterised again for its baseline
files. That run recorded the commit of the checkout when it wrote its surfaces rather than when it
started, so the same job was run again at 2d8d10c from its cache, which gave the same points and
targets on every TT surface. Its reports are in `doc/results/full/`, its baseline files in
`baselines/full/`, and `lib/full/` keeps two of its libraries as samples (R at tt_0p70v_25c and at
ss_0p63v_100c).

| model file | wall time | points simulated | core-hours | from the cache | median points a pin (30 pins) | worst playback (R, L, SL) |
|---|---|---|---|---|---|---|
| 7nm_TT | 1078 s | 15473 | 2.10 | 744 s, 1.24 core-hours | 456 | 0.23, 0.23, 0.18 |
| 7nm_SS | 1221 s | 15292 | 2.25 | 701 s, 1.19 core-hours | 432 | 0.20, 0.25, 0.20 |
| 7nm_FF | 1359 s | 15266 | 2.38 | 731 s, 1.23 core-hours | 432 | 0.32, 0.23, 0.24 |

The first run shared the 8 cores with the project's tests and a second CI run for most of its
time, and its core-hours are about twice those of the run at 0c50f12 (1.08, 1.12 and 1.03) for
the same points. The run from the cache simulated nothing, so its core-hours are those of the
fits alone.

Every arc was written at the five corners and every table met its interpolation share. Pins
stopped between 288 and 640 points. No side state was dropped, because each of these pins has
one. Yosys mapped the adder with all 15 libraries and each mapped netlist was proved equal to the
RTL, the inversion map found and confirmed a root for every one of its 60 arc edges, and
`signoff run signoff/cornerwatch_full.toml` ended SIGNOFF PASS. The kit median error over the 27
cells was 2.25 % at tt_0p70v_25c (R 2.88 %, L 2.17 %, SL 1.87 %), 3.30 % at ss_0p63v_100c (R
3.87 %, L 3.05 %, SL 2.62 %) and 1.64 % at ff_0p77v_0c (R 2.08 %, L 1.52 %, SL 1.32 %).

The delay of BUFx8 R at tt_0p70v_25c, 5 ps and 368.64 fF in the sample library is 215.393 ps
rising and 186.992 ps falling. A plain deck with ngspice's own `.meas` at that point gives 215.686
and 187.172 ps (`tests/test_full_job.py`). At ss_0p63v_100c, 5 ps and 368.64 fF, the same cell
written from its baseline gives 344.9546 ps rising and 286.3169 ps falling, the sample library
written from the run's surfaces 344.955 and 286.317 ps, and a plain deck on 7nm_SS 344.946 and
284.131 ps.

### The whole set: AOI22 family

`cornerwatch characterise` with `--cells` the nine AOI22 cells (AOI22xp33, AOI22xp5 and AOI22x1
in R, L and SL) at commit 7209d7b from an empty cache (2026-12-21) characterised the family on
each model file, the three model files at once in three checkouts of that commit, each a local
pool of 8 workers on the same 8 cores, beside a test run at the lowest priority and a few short
decks. The buffer family and the mapping cells came from their baseline files. Its reports are in `doc/results/full/` and its
baseline files in `baselines/full/`.

| model file | wall time | points simulated | core-hours | failed after a rerun | median points a pin (36 pins) | worst playback (R, L, SL) | DR-4 case, worst |
|---|---|---|---|---|---|---|---|
| 7nm_TT | 10050 s | 62316 | 7.49 | 73 | 528 | 0.26, 0.26, 0.19 | 0.26 |
| 7nm_SS | 10112 s | 60468 | 7.58 | 293 | 528 | 0.42, 0.18, 0.23 | 0.15 |
| 7nm_FF | 9496 s | 61784 | 6.95 | 32 | 528 | 0.22, 0.21, 0.23 | 0.22 |

The family took 22.0 core-hours, against 5 to 9 a model file in the estimate of the
architecture. Pins stopped between 336 and 640 points. Every pin kept its three side states,
because each state was the slowest, or within 0.6 bound units of it, at some first-design point
in some quantity; over the first design and playback, one state was the slowest everywhere in 103 of the
144 arc and quantity pairs on TT, 117 on SS and 93 on FF (the side-state tables of
`doc/results/full/playback_*.md`). In the rounds a session held 1.1 to 2.3 runs (1.1 to 1.4
in all but the last two rounds), against 18 in the first design, because every batch places new
temperatures between rungs.

Every arc of the family met the playback bound on each model file. AOI22x1 R failed the most
points: 71 on TT, 264 on SS and 32 on FF, all between -40 and -7.5 C, each an operating point that
did not converge or lay outside the rails or (six runs) a run that wrote no vector, recorded as
failed and never valued; its arcs still
met the bound on points that no fit saw. On SS the fine-step check of AOI22xp33 R A1 missed by
0.0003 ps: cell_rise 54.870 ps at the run's step against 55.146 ps at 0.1 ps, 0.276 ps apart
against the limit of 0.2757 ps (0.5 %), at 0.445 V, 0 C and a 5.05 ps input. The cell is
therefore left out of the ss_0p63v_100c R library whole, written at the other four corners, and
stands in `signoff/pending` with that figure.

`signoff run signoff/cornerwatch_full.toml` on the libraries written from these surfaces and the
buffer family's baselines ended SIGNOFF OPEN: the missing AOI22xp33 R at ss_0p63v_100c, and the
sign-off's own logic and arcs decks of AOI22x1 R at tt_0p45v_m40c, which find no operating point
with every input low (gmin and source stepping fail, also with `rshunt`, `gmin` or more stepping
tried by hand). Those two stand as `tool:` rows; a plain deck on each A1 side state converges at
that corner, and `tests/test_full_job.py` compares the written entry with it. The sign-off took
62 s alone and 95 s beside the inversion map. The kit median error over the 36 cells, from its
reference files:

| flavour | tt_0p70v_25c | ss_0p63v_100c | ff_0p77v_0c |
|---|---|---|---|
| R | 2.60 % | 3.57 % | 2.01 % |
| L | 2.01 % | 2.77 % | 1.58 % |
| SL | 1.93 % | 2.54 % | 1.60 % |
| all | 2.20 % | 2.90 % | 1.74 % |

Yosys mapped the adder with all 15 libraries and each mapped netlist was proved equal to the RTL.
ABC chose no AOI22 cell in any of them: every library gave 21 INVx1 and 46 NAND2xp5, 67 cells and
3.6013 um2, as without the family.

AOI22x1 SL A1 to Y at ss_0p63v_100c, 40 ps and 4.32 fF (the middle entry of the stored grid), is
32.880 ps rising and 22.413 ps falling in the table written from its baseline. Plain decks with
ngspice's own `.meas` give 32.935 and 22.435 ps with A2 and B2 high and B1 low, the slowest
state, 31.718 and 21.881 ps with B1 high and B2 low, and 26.637 and 21.891 ps with both B low:
the table holds the slowest state, and the fastest lies 19 % under it on the rising output. For
AOI22x1 R at tt_0p45v_m40c, 40 ps and 5.76 fF the table gives 126.315 and 87.392 ps, and the plain
decks 125.876 and 87.039 ps (B2 high), 122.855 and 87.031 ps (B1 high) and 94.666 and 86.914 ps
(both B low).

`make baseline JOB=config/full.toml` then wrote the family's 27 files: 893,981 bytes on TT,
834,430 on SS and 849,696 on FF, 2,578,107 in all, between 81,259 and 114,530 bytes a file
(`doc/results/full/baseline_aoi22.md`). No surface was widened: rebuilt from the files, the tables
of the five corners differ from those of the run's surfaces by at most 7.69e-4 ps and 3.56e-5
relative. With the buffer family the 36 cells take about 1.6 MB a model file, against a target
of 3 MB for all 57. On a fresh clone of b085848 with no `build/`, `make assemble
JOB=config/full.toml` wrote the 15 libraries from the committed files in 103 s, the venv's
install included, with every pin capacitance taken from the files, and `signoff run
signoff/cornerwatch_full.toml` ended SIGNOFF OPEN on the same three rows in 71 s. Its libraries
differ from those written from the run's surfaces by at most one unit of the sixth printed digit
(0.01 ps on an entry of 1085 ps, 9.2e-6 relative).

`cornerwatch inversion config/full.toml` then mapped the 132 arc edges of the 36 cells on TT
(`doc/results/full/inversion.md`). Of the family's 72 edges, 62 have a root in the map, from the
line and from bisection, with the step check: R 0.528 to 0.570 V, L 0.468 to 0.520 V and SL 0.415
to 0.468 V by bisection. Line and bisection roots agreed within 1.2 mV (R), 0.8 mV (L) and 0.7 mV
(SL) over the whole map, and the family's largest step check was 0.09 mV. Ten edges are left out
and stand in `signoff/pending`: the eight of AOI22x1 R, whose -40 C line runs with the other
pair's inputs both low find no operating point at the map's reltol of 1e-4 at 12 or 13 of the 13
supplies, and AOI22xp33 R A1 and B1 fall, whose refinement runs near 0.53 V all failed (DR-43).
In the sign table at 0.45 V every AOI22 edge of L, and of R where it has a line, is inverted
(delay falls as temperature rises), and of SL every rise but AOI22xp33 B2 and no fall; from 0.63 V up every sign is positive.
AOI22x1 R has no sign, having no line.

### The whole set: the chain's XOR2 and majority cells

The full job's run of all 18 XOR2 and majority cells (XOR2xp5, XOR2x1, XOR2x2, MAJIxp5, MAJx2
and MAJx3 in R, L and SL) was started at 668baaa (2026-12-21) on the three model files at once,
each a local pool of 8 workers on the same 8 cores, and stopped: its first design (6480 points
on 45 pins a model file) took 33 to 35 min and each round of the 45 pins 15 to 28 min, against
about ten rounds to the cap, so it could not end within the session, and a run writes its
surfaces only at its end. The cells were then taken in smaller runs, each from the cache of that
first attempt on its model file:

| run | model file | cells | wall time | points simulated | from the cache | core-hours | failed after a rerun |
|---|---|---|---|---|---|---|---|
| full XOR2xp5 SL and MAJIxp5 R on tt at 668baaa, 2026-12-21 | 7nm_TT | XOR2xp5 SL, MAJIxp5 R | 1743 s | 3955 | 2404 | 1.12 | 1 |
| full XOR2xp5 SL and MAJIxp5 R on ss at 668baaa, 2026-12-21 | 7nm_SS | XOR2xp5 SL, MAJIxp5 R | 1791 s | 3828 | 1925 | 0.94 | 0 |
| full XOR2xp5 SL, MAJIxp5 R and XOR2x1 L on ff at 668baaa, 2026-12-21 | 7nm_FF | XOR2xp5 SL, MAJIxp5 R, XOR2x1 L | 1892 s | 4283 | 4131 | 1.38 | 6 |
| full XOR2 family, five cells, on tt at 67bdaa2, 2026-12-21 | 7nm_TT | XOR2xp5 R, XOR2x1 R, XOR2xp5 L, XOR2x1 L, XOR2x1 SL | 3569 s | 6850 | 4824 | 2.46 | 100 |
| full XOR2 family, four cells, on ff at 668baaa, 2026-12-21 | 7nm_FF | XOR2xp5 R, XOR2x1 R, XOR2xp5 L, XOR2x1 SL | 3475 s | 6395 | 3078 | 2.21 | 80 |

The last two ran at a lower priority beside the first three and the later stages; 67bdaa2
differs from 668baaa in the slew study, tests and text, not in the seven cache-key inputs. The cost
of the stopped first attempt is not in these figures (a run records its cost at its end); by wall
time times cores it was at most about 10 core-hours. One TT point of XOR2xp5 SL A with B low at
0.831 V, 0 C, 54.7 ps and 1.06 fF failed its operating point. Every other failed point is B->Y:pos
with A low (XOR2x1 R 61 on TT and 51 on FF, XOR2xp5 R 17 and 28, XOR2x1 L 15 and 6, XOR2xp5 L 7
and 1) at 0.40 to 0.55 V, inputs of 5 to 8.3 ps and 0.36 to 1.3 fF, recorded failed because Y
crossed its 90 % level three times: the input edge pulls Y across it before Y falls, and the 50 %
level is crossed once. These runs were sound; the measurement now takes each level at its last
crossing, and the four cells were characterised again on TT and FF (see the repairs below).

Every arc met the playback bound (worst in bound units, points at the stop in brackets):

| cell | arc | 7nm_TT | 7nm_SS | 7nm_FF |
|---|---|---|---|---|
| XOR2xp5_ASAP7_75t_SL | A->Y:pos | 0.32 (528) | 0.30 (480) | 0.37 (528) |
| XOR2xp5_ASAP7_75t_SL | A->Y:neg | 0.22 (528) | 0.11 (480) | 0.21 (528) |
| XOR2xp5_ASAP7_75t_SL | B->Y:pos | 0.44 (528) | 0.37 (432) | 0.43 (384) |
| XOR2xp5_ASAP7_75t_SL | B->Y:neg | 0.17 (528) | 0.18 (432) | 0.18 (384) |
| MAJIxp5_ASAP7_75t_R | A->Y | 0.26 (640) | 0.20 (576) | 0.20 (624) |
| MAJIxp5_ASAP7_75t_R | B->Y | 0.17 (624) | 0.16 (528) | 0.22 (576) |
| MAJIxp5_ASAP7_75t_R | C->Y | 0.17 (528) | 0.13 (528) | 0.16 (528) |
| XOR2x1_ASAP7_75t_L | A->Y:pos | 0.19 (528) | - | 0.26 (576) |
| XOR2x1_ASAP7_75t_L | A->Y:neg | 0.11 (528) | - | 0.20 (576) |
| XOR2x1_ASAP7_75t_L | B->Y:pos | 0.24 (528) | - | 0.28 (528) |
| XOR2x1_ASAP7_75t_L | B->Y:neg | 0.13 (528) | - | 0.16 (528) |
| XOR2xp5_ASAP7_75t_R | A->Y:pos | 0.12 (528) | - | 0.10 (528) |
| XOR2xp5_ASAP7_75t_R | A->Y:neg | 0.13 (528) | - | 0.15 (528) |
| XOR2xp5_ASAP7_75t_R | B->Y:pos | 0.22 (528) | - | 0.22 (576) |
| XOR2xp5_ASAP7_75t_R | B->Y:neg | 0.14 (528) | - | 0.15 (576) |
| XOR2x1_ASAP7_75t_R | A->Y:pos | 0.19 (528) | - | 0.15 (528) |
| XOR2x1_ASAP7_75t_R | A->Y:neg | 0.16 (528) | - | 0.19 (528) |
| XOR2x1_ASAP7_75t_R | B->Y:pos | 0.09 (576) | - | 0.21 (576) |
| XOR2x1_ASAP7_75t_R | B->Y:neg | 0.20 (576) | - | 0.19 (576) |
| XOR2xp5_ASAP7_75t_L | A->Y:pos | 0.27 (528) | - | 0.32 (528) |
| XOR2xp5_ASAP7_75t_L | A->Y:neg | 0.17 (528) | - | 0.21 (528) |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | 0.27 (528) | - | 0.26 (528) |
| XOR2xp5_ASAP7_75t_L | B->Y:neg | 0.18 (528) | - | 0.16 (528) |
| XOR2x1_ASAP7_75t_SL | A->Y:pos | 0.21 (480) | - | 0.31 (528) |
| XOR2x1_ASAP7_75t_SL | A->Y:neg | 0.10 (480) | - | 0.22 (528) |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | 0.21 (384) | - | 0.31 (384) |
| XOR2x1_ASAP7_75t_SL | B->Y:neg | 0.17 (384) | - | 0.21 (384) |

XOR2xp5 SL and MAJIxp5 R join the whole set's 15 libraries. The five XOR2 cells of the last two
runs have their TT and FF baseline files but no library holds them until SS is characterised: the
baseline stage now writes the file of a cell that another model file of the job has not
characterised yet, with no stored grids or pin capacitance, its tables read back on the kit grids
(DR-45). The 16 files take 1,266,034 bytes, 69 to 86 kB a file, none widened, within 7.22e-4 ps
and 5.78e-7 relative of the runs' tables (`doc/results/full/baseline_xor2_majority.md`). `signoff run signoff/cornerwatch_full.toml`
on the 38 written cells ended SIGNOFF OPEN on the three rows listed before (logic 69 s, arcs 98 s,
reference 80 s). Kit median error by flavour (`doc/results/full/kit_error_summary.md`):

| flavour | tt_0p70v_25c | ss_0p63v_100c | ff_0p77v_0c |
|---|---|---|---|
| R | 2.59 % | 3.55 % | 2.02 % |
| L | 2.01 % | 2.77 % | 1.58 % |
| SL | 1.89 % | 2.52 % | 1.55 % |
| all | 2.19 % | 2.90 % | 1.74 % |

With XOR2xp5 SL in the SL libraries ABC maps the adder to 3 INVx1, 16 NAND2xp5 and 11 XOR2xp5,
30 cells and 2.5078 um2 (67 cells and 3.6013 um2 before); with MAJIxp5 R in the R libraries to 21
INVx1, 43 NAND2xp5 and 3 MAJIxp5, 67 cells and 3.7325 um2, larger than the 3.6013 um2 without
it; the L libraries are as before. Every mapped netlist was proved equal to the RTL
(`doc/results/full/mapping.md`). The inversion map on TT (`doc/results/full/inversion.md`) puts
every edge of the two cells in the map: bisection roots MAJIxp5 R 0.525 to 0.570 V and XOR2xp5
SL 0.437 to 0.470 V, line and bisection within 0.6 and 0.7 mV. At 0.45 V every MAJIxp5 R
edge is inverted, and of XOR2xp5 SL the four edges whose root lies above 0.45 V (A->Y:pos and
B->Y:pos fall, A->Y:neg and B->Y:neg rise); from 0.63 V up every sign is positive.

With the chain's cells written, `cornerwatch paths config/full.toml` timed the chain at the five
corners (`doc/results/full/paths.md`): all 20 paths within 10 %, the worst +5.54 % at
ff_0p77v_0c with XOR2 B low and a rising input, against the goal of 5 %. The five paths past the
goal are those with XOR2 B low and a rising input (+5.15 to +5.54 %). There OpenSTA carries the
disabled `when B` arc's slew on u3/Y (15.74 ps at tt_0p70v_25c against 8.22 ps from the enabled
arc and 7.28 ps in ngspice, 13.14 against 6.66 and 5.85 ps at ff_0p77v_0c), which slows MAJIxp5
after it. With the enabled arcs' slews assigned, those five paths come to +3.06 to +3.67 % and
the worst of the 20 to +4.08 % (ff_0p77v_0c, B high, rising input, where nothing is assigned).

XOR2x1 L at ff_0p77v_0c, 40 ps and 5.76 fF, from its baseline file: A->Y:pos (B low) 27.342 ps
rising and 25.543 ps falling, a plain deck with B held low 27.327 and 25.535 ps; A->Y:neg (B
high) 23.178 and 18.258 ps, a plain deck with B held high 23.188 and 18.241 ps
(`tests/test_full_job.py`).

### The whole set: repairs of the cold start, the dip and the short ramp

The review of f6d6e4a found AOI22x1 R with 73, 285 and 32 failed runs on TT, SS and FF, all cold
operating points; 185 XOR2 runs on TT and FF recorded failed because the output dipped across
its 90 % level before its edge; and AOI22xp33 R out of the SS libraries for 0.0003 ps of its
fine-step check. With the warm start, the last-crossing measurement and the segmented short ramp
(see Design), the full job characterised these cells again at 066a1c5 (2026-12-21), one model
file a run, three runs side by side on the 8 cores with the CI sample's rebuild:

| run | model file | cells | wall time | points simulated | from the cache | core-hours | failed after a rerun | runs started warm |
|---|---|---|---|---|---|---|---|---|
| full repair on tt at 066a1c5 | 7nm_TT | AOI22x1 R, XOR2xp5 R, XOR2x1 R, XOR2xp5 L, XOR2x1 L | 5015 s | 17377 | 0 | 3.74 | 15 | 54 |
| full repair on ss at 066a1c5 | 7nm_SS | AOI22x1 R, AOI22xp33 R | 5624 s | 14614 | 392 | 2.94 | 106 | 127 |
| full repair on ff at 066a1c5 | 7nm_FF | AOI22x1 R, XOR2xp5 R, XOR2x1 R, XOR2xp5 L, XOR2x1 L | 7503 s | 17539 | 0 | 3.57 | 10 | 20 |

The SS run was restarted once with more workers; its first attempt ran 12 minutes on 2 cores,
and the 392 points from the cache are its. Failed runs per model file, before and after:

| cell | 7nm_TT | 7nm_SS | 7nm_FF |
|---|---|---|---|
| AOI22x1 R | 73 to 15 | 285 to 104 | 32 to 10 |
| AOI22xp33 R | - | 7 to 2 | - |
| XOR2x1 R | 61 to 0 | - | 51 to 0 |
| XOR2xp5 R | 17 to 0 | - | 28 to 0 |
| XOR2x1 L | 15 to 0 | - | 6 to 0 |
| XOR2xp5 L | 7 to 0 | - | 1 to 0 |

Per pin (`doc/results/full/playback_*.md`, section "Operating points and dips"), AOI22x1 R's
failed runs are B2 2, B1 2, A2 3 and A1 8 on TT, 10, 38, 20 and 36 on SS and 0, 3, 2 and 5 on FF.
These runs were started from 25 C only. Tried by hand, three of them that failed from 25 C ran
from 75 C, so the start now tries 75 C and 125 C in turn where the first start fails; the runs
above were not repeated with it. The XOR2 B->Y:pos arcs dipped at 1 to 10 points each, by 10.3 to
14.9 % of the supply at the deepest (XOR2x1 R on TT). AOI22xp33 R A1->Y on SS now reads cell_rise
55.087 ps at the run's step against 55.146 ps at 0.1 ps, at the point that missed before, and the
cell is in the ss_0p63v_100c libraries. Every arc of the runs met the playback bound:

| cell | arc | 7nm_TT | 7nm_SS | 7nm_FF |
|---|---|---|---|---|
| AOI22x1_ASAP7_75t_R | A1->Y | 0.13 (624) | 0.24 (528) | 0.15 (576) |
| AOI22x1_ASAP7_75t_R | A2->Y | 0.25 (640) | 0.25 (624) | 0.21 (640) |
| AOI22x1_ASAP7_75t_R | B1->Y | 0.22 (480) | 0.16 (528) | 0.12 (576) |
| AOI22x1_ASAP7_75t_R | B2->Y | 0.18 (640) | 0.17 (528) | 0.15 (576) |
| AOI22xp33_ASAP7_75t_R | A1->Y | - | 0.12 (528) | - |
| AOI22xp33_ASAP7_75t_R | A2->Y | - | 0.18 (576) | - |
| AOI22xp33_ASAP7_75t_R | B1->Y | - | 0.15 (528) | - |
| AOI22xp33_ASAP7_75t_R | B2->Y | - | 0.22 (480) | - |
| XOR2x1_ASAP7_75t_R | A->Y:pos / A->Y:neg | 0.20 / 0.21 (528) | - | 0.16 / 0.23 (528) |
| XOR2x1_ASAP7_75t_R | B->Y:pos / B->Y:neg | 0.11 / 0.20 (528) | - | 0.21 / 0.21 (528) |
| XOR2xp5_ASAP7_75t_R | A->Y:pos / A->Y:neg | 0.12 / 0.25 (528) | - | 0.10 / 0.15 (528) |
| XOR2xp5_ASAP7_75t_R | B->Y:pos / B->Y:neg | 0.13 / 0.17 (528) | - | 0.30 / 0.17 (528) |
| XOR2x1_ASAP7_75t_L | A->Y:pos / A->Y:neg | 0.23 / 0.12 (576) | - | 0.26 / 0.20 (576) |
| XOR2x1_ASAP7_75t_L | B->Y:pos / B->Y:neg | 0.24 / 0.13 (528) | - | 0.28 / 0.21 (528) |
| XOR2xp5_ASAP7_75t_L | A->Y:pos / A->Y:neg | 0.27 / 0.15 (528) | - | 0.34 / 0.20 (528) |
| XOR2xp5_ASAP7_75t_L | B->Y:pos / B->Y:neg | 0.27 / 0.20 (384) | - | 0.30 / 0.15 (528) |

The 12 files take 1,065,335 bytes, none widened, within 6.53e-4 ps of the runs' tables
(`doc/results/full/baseline_repair_*.md`). The cells that had lost one to seven runs had them run
again with the warm start by `cornerwatch replay` and played back against their committed
surfaces (`doc/results/full/replay_*.md`): NAND2xp5 R B on TT (0.01 bound units), XOR2xp5 SL A on
TT (0.02), AOI22xp5 R A1 on SS (0.24) and BUFx2 L A on SS (0.06) each ran from a warmer start;
against its old SS surfaces AOI22xp33 R's seven ran too (worst 0.26), and of the two that its
new SS run lost, one runs from 75 C. The XOR2x1 R point of the review, taken at its last
crossings, gives 151.61 ps and 51.13 ps against 151.62 ps and 51.12 ps from a plain `.meas` deck
with `FALL=LAST`, and a dip of 14.2 % (`tests/test_spice.py`).

The inversion map of the full job on TT was made again (`doc/results/full/inversion.md`, 1813 s
with 5 workers, 9226 points): AOI22xp33 R A1 and B1 fall are now in the map (bisection roots
0.5297 and 0.5283 V, within 0.1 mV of the line, step check 0.01 and 0.00 mV). AOI22x1 R's eight
edges stay out: at -40 C and the map's reltol of 1e-4, the side state with the other pair's
inputs both low finds no operating point at most supplies even started warm, and 18 of the
cell's transients stop with no vector.

The fifteen libraries written from the baseline files at 7e92a3b hold the 38 written cells, AOI22xp33 R now
in the SS ones too, and `signoff run signoff/cornerwatch_full.toml` on them ended SIGNOFF PASS
in 315 s (logic 190 of 190 in 237 s, with AOI22x1 R started at `Y = "vdd"`; arcs 3275 of 3275 in
303 s; reference 82 s), with no row of its own left in `signoff/pending`. Kit median error by
flavour (`doc/results/full/kit_error_summary.md`):

| flavour | tt_0p70v_25c | ss_0p63v_100c | ff_0p77v_0c |
|---|---|---|---|
| R | 2.59 % | 3.54 % | 2.02 % |
| L | 2.01 % | 2.77 % | 1.58 % |
| SL | 1.89 % | 2.52 % | 1.55 % |
| all | 2.19 % | 2.94 % | 1.73 % |

Mapping, the chain's 20 paths and every interpolation figure are as before
(`doc/results/full/mapping.md`, `paths.md`, `interpolation.md`); the chain's cells were not
characterised again. Each report's source table names the cells built under the older rules by
their differing `deck` and `measure` digests.

### The whole set: the XOR2 family

The full job characterised the XOR2 family's last cells at 5581db3 (2026-12-22): XOR2x2 R, L and
SL on TT and FF, and the eight XOR2 cells other than XOR2xp5 SL on SS, one model file a run,
the three runs side by side on the 8 cores from an empty cache (each began on fewer cores than
its workers while the clean-clone CI ran beside it):

| run | model file | cells | wall time | points simulated | core-hours | failed after a rerun | runs started warm |
|---|---|---|---|---|---|---|---|
| full XOR2x2 on tt at 5581db3 | 7nm_TT | XOR2x2 R, L, SL | 4101 s | 5102 | 1.56 | 0 | 1 |
| full XOR2 family on ss at 5581db3 | 7nm_SS | XOR2xp5 R, L; XOR2x1 R, L, SL; XOR2x2 R, L, SL | 5136 s | 16773 | 4.83 | 1 | 2 |
| full XOR2x2 on ff at 5581db3 | 7nm_FF | XOR2x2 R, L, SL | 4325 s | 5392 | 1.67 | 0 | 2 |

Every run started warm was XOR2x2 R's (A on TT, A twice on FF, A and B on SS), and each
converged. The failed run is XOR2x1 R A with B low on SS at 0.699 V, -38.4 C, 11.0 ps and 1.61
fF, whose transient ngspice aborted at 17.9 ps both times. B->Y:pos dipped across a threshold
before its edge on SS at 3 to 13 points an arc (XOR2x1 R 13, deepest 15.4 % of the supply); no
XOR2x2 arc dipped. Every arc met the playback bound (worst in bound units, points at the stop in
brackets; the TT and FF figures of the other cells are in the sections above):

| cell | arc | 7nm_TT | 7nm_SS | 7nm_FF |
|---|---|---|---|---|
| XOR2x1_ASAP7_75t_R | A->Y:pos | - | 0.13 (528) | - |
| XOR2x1_ASAP7_75t_R | A->Y:neg | - | 0.14 (528) | - |
| XOR2x1_ASAP7_75t_R | B->Y:pos | - | 0.09 (624) | - |
| XOR2x1_ASAP7_75t_R | B->Y:neg | - | 0.21 (624) | - |
| XOR2x2_ASAP7_75t_R | B->Y:pos | 0.15 (384) | 0.12 (384) | 0.17 (384) |
| XOR2x2_ASAP7_75t_R | B->Y:neg | 0.12 (384) | 0.13 (384) | 0.09 (384) |
| XOR2x2_ASAP7_75t_R | A->Y:pos | 0.10 (384) | 0.14 (384) | 0.12 (480) |
| XOR2x2_ASAP7_75t_R | A->Y:neg | 0.09 (384) | 0.10 (384) | 0.10 (480) |
| XOR2xp5_ASAP7_75t_R | A->Y:pos | - | 0.17 (528) | - |
| XOR2xp5_ASAP7_75t_R | A->Y:neg | - | 0.19 (528) | - |
| XOR2xp5_ASAP7_75t_R | B->Y:pos | - | 0.13 (528) | - |
| XOR2xp5_ASAP7_75t_R | B->Y:neg | - | 0.20 (528) | - |
| XOR2x1_ASAP7_75t_L | A->Y:pos | - | 0.20 (528) | - |
| XOR2x1_ASAP7_75t_L | A->Y:neg | - | 0.13 (528) | - |
| XOR2x1_ASAP7_75t_L | B->Y:pos | - | 0.17 (528) | - |
| XOR2x1_ASAP7_75t_L | B->Y:neg | - | 0.14 (528) | - |
| XOR2x2_ASAP7_75t_L | B->Y:pos | 0.09 (432) | 0.07 (384) | 0.07 (384) |
| XOR2x2_ASAP7_75t_L | B->Y:neg | 0.09 (432) | 0.09 (384) | 0.12 (384) |
| XOR2x2_ASAP7_75t_L | A->Y:pos | 0.10 (336) | 0.10 (336) | 0.10 (432) |
| XOR2x2_ASAP7_75t_L | A->Y:neg | 0.08 (336) | 0.06 (336) | 0.09 (432) |
| XOR2xp5_ASAP7_75t_L | A->Y:pos | - | 0.26 (432) | - |
| XOR2xp5_ASAP7_75t_L | A->Y:neg | - | 0.14 (432) | - |
| XOR2xp5_ASAP7_75t_L | B->Y:pos | - | 0.18 (480) | - |
| XOR2xp5_ASAP7_75t_L | B->Y:neg | - | 0.15 (480) | - |
| XOR2x1_ASAP7_75t_SL | A->Y:pos | - | 0.23 (528) | - |
| XOR2x1_ASAP7_75t_SL | A->Y:neg | - | 0.15 (528) | - |
| XOR2x1_ASAP7_75t_SL | B->Y:pos | - | 0.25 (528) | - |
| XOR2x1_ASAP7_75t_SL | B->Y:neg | - | 0.11 (528) | - |
| XOR2x2_ASAP7_75t_SL | B->Y:pos | 0.06 (336) | 0.17 (288) | 0.15 (288) |
| XOR2x2_ASAP7_75t_SL | B->Y:neg | 0.11 (336) | 0.09 (288) | 0.10 (288) |
| XOR2x2_ASAP7_75t_SL | A->Y:pos | 0.11 (288) | 0.07 (336) | 0.12 (336) |
| XOR2x2_ASAP7_75t_SL | A->Y:neg | 0.11 (288) | 0.09 (336) | 0.18 (336) |

The median of points per related pin is 360 on TT, 504 on SS and 384 on FF for these runs. The 14
files take 967,538 bytes, none widened, within 2.71e-4 ps of the runs' tables
(`doc/results/full/baseline_xor2x2_tt.md`, `baseline_xor2_ss.md`, `baseline_xor2x2_ff.md`).
Nineteen XOR2 files had been written before their cell was in any library: the TT and FF files
of the five cells from the runs above and of XOR2x2, and the SS files of XOR2x2. After the whole
set's libraries were written from them, `make baseline` gave them those libraries' grids and pin
capacitance (DR-53, `doc/results/full/baseline_xor2_completed.md`). The liberty stage then wrote
the fifteen libraries from the baseline files in 78 s with no ngspice run, against 363 s before,
and each library is byte for byte the same as before.

The fifteen libraries written from the baseline files at 02b49b7 hold 46 cells, the nine XOR2
cells among them, and `signoff run signoff/cornerwatch_full.toml` on them ended SIGNOFF PASS in
228 s (liberty 710 of 710, logic 230 of 230, arcs 4635 of 4635, reference 3 of 3). Kit median
error by flavour (`doc/results/full/kit_error_summary.md`):

| flavour | tt_0p70v_25c | ss_0p63v_100c | ff_0p77v_0c |
|---|---|---|---|
| R | 2.63 % | 3.65 % | 1.95 % |
| L | 1.98 % | 2.84 % | 1.51 % |
| SL | 1.86 % | 2.53 % | 1.48 % |
| all | 2.20 % | 3.07 % | 1.67 % |

With the XOR2 family in every library, ABC maps the adder with XOR2xp5 in each flavour and with
no XOR2x1 or XOR2x2: R to 5 INVx1, 4 MAJIxp5, 9 NAND2xp5 and 10 XOR2xp5, 28 cells and 2.4640 um2
(67 cells and 3.7325 um2 before); L to 3 INVx1, 16 NAND2xp5 and 11 XOR2xp5, 30 cells and 2.5078
um2 (67 cells and 3.6013 um2 before); SL as before. ABC chose MAJIxp5 only in R, the one
flavour whose libraries hold it. Every mapped netlist was proved equal to the RTL
(`doc/results/full/mapping.md`).

The inversion map on TT (`doc/results/full/inversion.md`, 1307 s with 7 workers, 2540 points
simulated, the other cells' points from the cache) puts all 72 edges of the nine XOR2 cells in the
map. Their bisection roots span 0.5367 to 0.5695 V in R, 0.4852 to 0.5227 V in L and 0.4258 to
0.4711 V in SL. Line and bisection roots agree within 0.8 mV, and every step check is within
0.10 mV. At 0.45 V every R and L XOR2 edge is inverted. In SL, only the edges whose root lies
above 0.45 V are inverted, and no XOR2x2 SL edge is. From 0.63 V up every sign is positive. The
chain's 20 paths are as before (`doc/results/full/paths.md`), because its cells were not
characterised again.

### The whole set: the majority family on TT

The full job characterised MAJIxp5 L and SL, and MAJx2 and MAJx3 in every flavour, on 7nm_TT at
5581db3 (2026-12-22, run "full majority family, eight cells, on tt"): 5408 s on the 8 cores at
the lowest priority beside the XOR2 family's runs, the whole set's stages and a CI run, 16996
runs simulated and 5720 from the cache of a first attempt of the same run that was stopped during
its first design, 4.87 core-hours (the first attempt's cost was not recorded; by wall time times
cores it was at most about 1.2 core-hours). No run failed; three were started warm (MAJx2 R B
once, MAJx3 R C twice) and converged. Every arc met the playback bound (worst in bound units,
points at the stop in brackets):

| cell | first arc | second arc | third arc |
|---|---|---|---|
| MAJx2_ASAP7_75t_R | A->Y 0.14 (384) | B->Y 0.28 (480) | C->Y 0.17 (384) |
| MAJx3_ASAP7_75t_R | A->Y 0.14 (432) | B->Y 0.20 (480) | C->Y 0.11 (384) |
| MAJIxp5_ASAP7_75t_L | B->Y 0.22 (480) | C->Y 0.16 (480) | A->Y 0.33 (480) |
| MAJx2_ASAP7_75t_L | A->Y 0.07 (384) | B->Y 0.20 (432) | C->Y 0.09 (336) |
| MAJx3_ASAP7_75t_L | A->Y 0.08 (432) | B->Y 0.18 (432) | C->Y 0.10 (336) |
| MAJIxp5_ASAP7_75t_SL | B->Y 0.15 (528) | C->Y 0.18 (480) | A->Y 0.18 (480) |
| MAJx2_ASAP7_75t_SL | A->Y 0.07 (336) | B->Y 0.18 (336) | C->Y 0.13 (288) |
| MAJx3_ASAP7_75t_SL | A->Y 0.10 (336) | B->Y 0.15 (336) | C->Y 0.09 (336) |

The eight files take 480,742 bytes, none widened, within 5.73e-4 ps of the run's tables
(`doc/results/full/baseline_majority_tt.md`). No library holds these cells until SS and FF are
characterised, so they stand in `signoff/pending` with their TT runs named.

### The whole set: the majority family on SS and FF, and FAx1 R on TT

The full job characterised the same eight majority cells on 7nm_SS and 7nm_FF at 7979a52
(2026-12-22, runs "full majority family, eight cells, on ss at 7979a52" and "... on ff at
7979a52"), side by side on the 8 cores, SS with 4 workers on 4 cores and FF with 3 on 3:

| model file | wall time | runs simulated | from the cache | core-hours | failed after a rerun | started warm |
|---|---|---|---|---|---|---|
| 7nm_SS | 5208 s | 23681 | 627 | 5.55 | 59 | 33 |
| 7nm_FF | 6183 s | 23865 | 576 | 5.02 | 0 | 3 |

The cached runs came from a first attempt of each run that was stopped after about a minute.
Every failed SS run is a -40 C run of MAJx2 R or MAJx3 R, pin B or C, at 0.50 to 0.90 V, that
failed cold and started warm. Every arc of the 16 cell and model-file pairs met the playback
bound. The worst was 0.216 bound units on SS (MAJx3 R B->Y) and 0.288 on FF (MAJx3 L B->Y).
The median of points a pin is 428 on SS and 432 on FF
(`doc/results/full/baseline_majority_ss.md`, `baseline_majority_ff.md`). `make baseline` then
gave the 24 majority files of the three model files their libraries' grids and pin capacitance
(DR-53, `doc/results/full/baseline_majority_completed.md`).

The fifteen libraries written from the baseline files hold 54 cells. `signoff run
signoff/cornerwatch_full.toml` on them ended SIGNOFF PASS in 550 s on 2 cores beside a
characterisation run (liberty 830 of 830, logic 270 of 270, arcs 5715 of 5715, reference 3 of 3).
Kit median error (`doc/results/full/kit_error_summary.md`):

| flavour | tt_0p70v_25c | ss_0p63v_100c | ff_0p77v_0c |
|---|---|---|---|
| R | 2.64 % | 3.68 % | 1.92 % |
| L | 1.98 % | 2.85 % | 1.49 % |
| SL | 1.87 % | 2.56 % | 1.49 % |
| all | 2.18 % | 3.09 % | 1.63 % |

With the whole majority family in every library, ABC maps the adder in each flavour to 5 INVx1,
3 MAJIxp5, 2 MAJx2, 5 NAND2xp5 and 11 XOR2xp5: 26 cells and 2.5223 um2. R took 28 cells and
2.4640 um2 before, so ABC's choice is smaller in count and larger in area. Every mapped netlist
was proved equal to the RTL (`doc/results/full/mapping.md`). The chain's paths are as before
(`doc/results/full/paths.md`), because its cells were not characterised again.

The inversion map on TT (`doc/results/full/inversion.md`) puts 46 of the family's 54 edges in
the map. Bisection roots span 0.5256 to 0.5695 V in R, 0.4711 to 0.5195 V in L and 0.4195 to
0.4680 V in SL. MAJx2 R B and C and MAJx3 R B and C (8 edges) are misses. Their -40 C line runs
fail in ngspice at six to eight of the thirteen supplies, at the map's reltol of 1e-4, and each
stands in `signoff/pending`. The map first wrote MAJx2 R C->Y as "no inversion" from its lines
above 0.60 V; DR-54 makes that a miss.

FAx1 R was characterised on 7nm_TT at 7979a52 (run "full on tt at 7979a52", 2026-12-22): 8122 s
on 6 cores, 12.65 core-hours, 8954 runs simulated and 1008 from the cache of a stopped first
attempt. 408 runs failed both ways, all at -40 to 0 C and 0.40 to 0.90 V, and 188 started warm
and converged. Every arc met the playback bound, worst 0.236 bound units on A->CON:

| arc | points | worst (bound units) | arc | points | worst (bound units) |
|---|---|---|---|---|---|
| A->CON | 528 | 0.236 | B->SN:pos | 480 | 0.119 |
| A->SN:pos | 528 | 0.202 | B->SN:neg | 480 | 0.180 |
| A->SN:neg | 528 | 0.089 | CI->CON | 528 | 0.165 |
| B->CON | 480 | 0.206 | CI->SN:pos | 528 | 0.093 |
| CI->SN:neg | 528 | 0.121 | | | |

Its baseline file is committed (`doc/results/full/baseline_fax1_r_tt.md`, 191,835 bytes). No
library holds it yet, because the liberty stage writes a cell only with surfaces on every model
file.

### The whole set: FAx1 on TT

The full job characterised FAx1 L and SL on 7nm_TT, each on 6 cores from an empty cache (runs
"full job FAx1 L on TT at b18d522" and "full job FAx1 SL on TT at 7211f03", 2026-12-22). With
FAx1 R's run at 7979a52 the three flavours cost:

| flavour | wall time | runs simulated | core-hours | core-seconds a run | runs a pin and side state | failed both ways | started warm |
|---|---|---|---|---|---|---|---|
| R | 8122 s | 8954 | 12.65 | 5.09 | about 830 | 408 | 188 |
| L | 1554 s | 6738 | 2.22 | 1.19 | about 560 | 0 | 0 |
| SL | 1724 s | 5621 | 1.86 | 1.19 | about 470 | 0 | 0 |

`release1:perf:whole-set` estimated 1.46 core-seconds a run and about 630 runs a pin and side
state. L and SL run faster and stop earlier than that. R costs four times as much, because each
cold run whose operating point fails is tried again from 25, 75 and 125 C, and 408 of them fail
every way. Every arc of the three cells met the playback bound
(`doc/results/full/playback_tt.md`, worst in bound units):

| arc | R | L | SL |
|---|---|---|---|
| A->CON | 0.24 | 0.14 | 0.11 |
| A->SN:pos | 0.20 | 0.16 | 0.19 |
| A->SN:neg | 0.09 | 0.20 | 0.32 |
| B->CON | 0.21 | 0.15 | 0.17 |
| B->SN:pos | 0.12 | 0.18 | 0.19 |
| B->SN:neg | 0.18 | 0.12 | 0.16 |
| CI->CON | 0.17 | 0.14 | 0.17 |
| CI->SN:pos | 0.09 | 0.19 | 0.19 |
| CI->SN:neg | 0.12 | 0.19 | 0.16 |

A pin took 480 to 528 points in R, 432 to 528 in L and 336 to 480 in SL. Each input to CON is
written without `when` and holds the slower of the two side states where the other inputs
differ. Each input to SN gives one arc a sense, with `when` and `sdf_cond` over its two side
states, such as `(B * !CI) + (!B * CI)` and `(B & ~CI) | (~B & CI)` for A->SN:pos. The playback
report's side-state table shows that the two states of a sense are not equal: for FAx1 L
A->SN:pos, B low and CI high is the slower rising output at all 208 points, and B high and CI low
the slower falling one.

Only FAx1 R has runs that started from a warmer operating point (56 on A, 73 on B, 59 on CI; the
report's operating-point table). `cornerwatch seeded-step` ran one such point a pin again, with
no cache, at the characterisation step and at 0.1 ps, each started warm again. Every delay and
slew of both outputs agreed within the fine-step limit (0.5 % or 0.2 ps), at most 0.089 ps of
0.618 ps (CI, SN rise slew at 0.4005 V, -16.6 C; `doc/results/full/seeded_step_tt.md`).

A cell is now written into the libraries of every model file where it has surfaces (DR-55), so
the TT libraries hold FAx1 and the SS and FF ones do not. The sign-off configuration lists the
three cells, and `signoff/pending` names each at the SS and FF corners. `signoff run
signoff/cornerwatch_full.toml` on the fifteen libraries written from the baselines at cd088a7
ended SIGNOFF OPEN with only those six rows open (liberty 857 of 863, logic 288 of 288, arcs 6390
of 6390, reference 3 of 3), in 256 s on 8 cores shared with the inversion map and the tests. Its decks found no operating point for FAx1 R at tt_0p45v_m40c with every
input low, because the nodes of its three-high NMOS stack float between off transistors. The
`start` key sets N_13_1 to ground, and with it the logic and arcs checks pass. N_13_1 alone,
N_14_1 alone, both, and N_12_1, N_7_1 and N_10_1 together were each tried at that corner, and each
let both checks pass.

FAx1 moves the kit median at tt_0p70v_25c by a hundredth of a percent or so
(`doc/results/full/kit_error_summary.md`): R 2.64 %, L 2.01 % and SL 1.88 %, 2.19 % in all.
FAx1's own medians are 2.26 % (R), 1.98 % (L) and 2.28 % (SL) on cell_rise.

ABC does not choose FAx1 for the adder. Its standard-cell mapper takes single-output cells only,
and its log says so for every TT library ("Detected 1 multi-output cells"), so each flavour still
maps to 26 cells and 2.5223 um2. The mapping report now names the multi-output cells that ABC
set aside, and stops where ABC's count disagrees with the library's own
(`doc/results/full/mapping.md`).

A second simulation checks one entry: FAx1 SL A->SN:pos at tt_0p70v_25c, 320 ps and 0.72 fF.
The table gives 32.669 ps rising and 56.755 ps falling. Plain `.meas` decks give 32.603 and
55.833 ps with B low and CI high, and 31.365 and 56.793 ps with B high and CI low, so each edge
of the table lies nearest the slower state (`tests/test_full_job.py`).

The adder chain was timed at the three TT corners from the libraries written from the baselines
(`doc/results/full/paths.md`, run "the whole set from the baselines at cd088a7", 1224 s on 4
workers for both chains). Every path is within 10 %. Where FAx1 B and CI agree, OpenSTA is 1.9 to
4.8 % slower than ngspice. Where they differ, it is 3.5 to 8.6 % faster, worst -8.59 % at
tt_0p45v_m40c with XOR2 B high and the input rising (332.228 ps against 363.464 ps). The SDF
session gives every path within 0.0002 ps of the SPEF session. Ten cases at tt_0p45v_m40c, those
with FAx1 A, B and CI all high in the held or the starting operating point, were started from 25 C.

| corner | B and CI differ (STA, ngspice, error) | B and CI agree (STA, ngspice, error) |
|---|---|---|
| tt_0p70v_25c | 133.3 to 144.0 ps, 142.8 to 153.0 ps, -4.03 to -6.65 % | 121.8 to 132.5 ps, 119.5 to 128.5 ps, +1.94 to +4.80 % |
| tt_0p45v_m40c | 332.2 to 364.4 ps, 363.5 to 380.8 ps, -3.52 to -8.59 % | 308.5 to 331.4 ps, 301.5 to 317.8 ps, +2.32 to +4.79 % |
| tt_0p45v_125c | 282.3 to 303.0 ps, 304.7 to 324.6 ps, -3.62 to -7.33 % | 258.1 to 278.8 ps, 252.3 to 269.6 ps, +2.31 to +4.52 % |

The FAx1 stage causes the difference. FAx1's sum stage is driven by its own CON, so its SN delay
depends on the load on CON when A moves the carry, which it does only where B and CI differ. The
SN tables were characterised with CON at the same load as SN, while the chain loads CON with
2 fF and SN with BUFx2 SL's input. A plain deck of FAx1 L A->SN:pos at tt_0p70v_25c, 20 ps and
0.72 fF gives 31.18 ps with CON at 0.72 fF, which the table holds (31.19 ps), and 40.59 ps with
CON at 2 fF. NLDM has no index for the other output's load, so this stands as a listed miss
(`release1:liberty:fax1-con-load`). The slew columns show the merged slew of the disabled sense
arc at u5 as at the XOR2 stage: 30.21 ps from OpenSTA, 21.40 ps from the enabled arc and 25.75 ps
in ngspice at tt_0p70v_25c.

The inversion map on TT (`doc/results/full/inversion.md`, the same run, 8592 line points and
16316 in all from an empty cache) puts all 18 FAx1 SL edges in the map, with bisection roots from
0.3992 V (CI->SN:neg fall) to 0.4648 V (A->SN:pos rise), and step checks within 0.03 mV. Only 3
FAx1 L edges are in the map (A->SN:neg at 0.5039 and 0.4602 V, B->CON fall at 0.4602 V). Its
other 11 edges with a root have line and bisection roots within 0.7 mV of each other, from 0.4680
to 0.5227 V, but no step check, and 4 have no line. No FAx1 R edge has a line. At -40 C and the
map's reltol of 1e-4, FAx1 R finds no operating point at 7 to 13 of the 13 supplies in every side
state, also when started from a warmer point, and FAx1 L none with A high at most supplies, where
characterisation at the default reltol converged. The 33 edges stand in `signoff/pending`. The
other cells' rows of the map are those of the earlier run, to the digits printed, from an empty
cache on this machine.

### The start ladder of the cold operating points

`cornerwatch start-aids config/full.toml --cells ...` at 9b1f787 (`doc/results/start_aids.md`,
1919 s on 8 cores with a cold cache) ran the first 100 recorded failed runs of each cell with one
(a cell and model file) again, with each start alone, and measured each aid at 24 cold points a
cell (48 for FAx1 R) where the plain start converges. No recorded failed run converged on the
plain start. Of those tried, KLU with the shunt converged 285 of 291, the shunt 242, KLU 149, the
warm start 70 and the DC continuation 3 (the one-run cells only; on the others the plain solver's
sweep stops where the output turns, AOI22x1 R at 0.4376 V). FAx1 R: KLU with the shunt 97 of
100, the shunt 70, KLU 21, warm and DC none.

Where the plain start converges, warm, KLU and the DC continuation moved delay and slew by at most
0.004 bound units on every cell. The shunt, alone or with KLU, moved FAx1 R by 0.051 bound units
(CON fall delay, B with A low and CI high at 0.428 V: 105.79 ps against 106.06 ps) and MAJx3 R by
0.056 (Y rise delay at 0.404 V: 284.67 ps against 285.46 ps), past the 0.05 limit, so those two
cells' ladders leave them out; it moved the other R cells by 0.017 to 0.032 and BUFx2 L and
XOR2xp5 SL by less than 0.001. On AOI22x1 R, MAJx2 R, MAJx3 R and FAx1 R the plain start agreed with
two aids that share no change at all but four quantities, where it differed from them by at most
0.013 ps (DR-60).

`cornerwatch replay` ran every recorded failed run again through the ladder, with
every side state of its pin at the same points, and played the points back against the committed
surfaces at d157861 (`doc/results/full/replay_tt.md`, `replay_ss.md`, `replay_ff.md`). On TT, FAx1 R's
ladder (warm, KLU, DC continuation) started 81 of its 408 failed runs (KLU 80, DC 1), and 327 stay
failed with their last reason; the points played back within 0.24 (A), 0.31 (B) and 0.23 (CI)
bound units. Every other failed run on TT converged: AOI22x1 R's 15 (warm 11, KLU with the shunt
4; worst playback 0.52 bound units, A1 rise slew at 0.40 V), NAND2xp5 R's and XOR2xp5 SL's.
On SS and FF every recorded failed run of AOI22x1 R (104 and 10), MAJx2 R (33), AOI22xp33 R,
AOI22xp5 R and BUFx2 L converged, and their points played back within 0.36 bound units. MAJx3 R,
whose ladder leaves out the shunt, started 24 of its 26 on SS with KLU, and two runs of pin B at
0.89 V stay failed. XOR2x1 R's one failed run on SS is a transient that aborts at 18 ps, not a
failed start, and stays failed. Of the 603 recorded failed runs, 273 now converge, and 330 stay
failed (FAx1 R 327, MAJx3 R 2, XOR2x1 R 1). The committed surfaces are not fitted again with them.

The inversion map of AOI22x1 R, MAJx2 R and MAJx3 R on TT through the ladder at 5b93810
(`doc/results/full/inversion_start_ladder.md`) gives a bisection root with the step check to 7
of the 16 edges that had none: AOI22x1 R B2 rise and fall, MAJx2 R B and C, both edges each, and
MAJx3 R B fall. Their bisection roots lie within 0.7 mV of the line roots and their step checks
within 0.55 mV. The other nine stand in `signoff/pending` with the runs that failed. Run again at
9b1f787, where a transient that writes no vector also goes through the ladder, the map stopped on
a KLU-started run that passed the 3600 s hang limit (DR-61).

### Cost of a characterisation

Every characterisation on the local pool records its CPU time by stage. An ngspice run is timed
from its own process's resource usage (`os.wait4`), and a deck's time is shared equally among its
points. The fits are timed inside their workers, and the work of the characterising process stage
by stage. Its CPU outside those stages, with the fit workers' outside their fits, is the overhead.

| stage | what it holds |
|---|---|
| ngspice, plain start | runs that the plain start measured |
| ngspice, start aids and reruns | runs of the start ladder and reruns with twice the window that measured their point, and the warm operating points and DC continuations that gave a start |
| ngspice, failed runs | every run whose own start or transient failed, the ladder's failed attempts among them |
| decks and measurement | writing decks, keying the cache, reading the raw files and measuring them |
| kernel searches, weight solves | the fits, a search with its solve counted as a search |
| batch choice and stop test | the first design, the side states kept, each batch's error and placing the next batch |
| playback and step check | placing and judging the playback points and the fine-step point of each arc |
| overhead | the rest |

The split is written to `cost.json` and the table to `cost.md` beside it.
`cornerwatch cost RECORDS` writes the table again. It stops with the run's name when a stage is
missing or garbled, or when the stages do not add up to the run's total within 2 %. A run's total
may be at most 1.3 times its ngspice time, and the table marks each run within or past that
ratio. A run on a Dask cluster has no split, because its ngspice time is the workers'.

`make bench` prints the characteriser's points per core-second against a bare ngspice loop over
the same 32 BUFx2 R decks, and again with one round of fits of that pin's four surfaces, each
with its kernel search, so that a slow host can be told apart from slow code.

These runs started from an empty cache on this session's 8-core AMD EPYC host, two or three at
once (`doc/results/full/cost.md`, in core-seconds). The other column holds decks and measurement,
weight solves, playback and step check, and overhead.

| run | ngspice | kernel searches | batch choice | other | total | total / ngspice |
|---|---|---|---|---|---|---|
| CI sample on TT at ff3462a, 2 workers | 1761 | 368 | 1711 | 52 | 3895 | 2.21 |
| CI sample on TT at b091b7d, 2 workers | 1720 | 402 | 37 | 50 | 2212 | 1.29 |
| CI sample on TT at 13d5556, 3 workers | 1787 | 113 | 36 | 53 | 1993 | 1.12 |
| CI sample on SS at b091b7d, 2 workers | 453 | 198 | 23 | 24 | 700 | 1.54 |
| CI sample on SS at 13d5556, 2 workers | 414 | 59 | 23 | 23 | 519 | 1.25 |
| CI sample on FF at b091b7d, 2 workers | 337 | 190 | 19 | 19 | 567 | 1.68 |
| CI sample on FF at 13d5556, 2 workers | 389 | 64 | 21 | 22 | 498 | 1.28 |
| FAx1 R pin A on TT at 68444c0, 6 workers | 10873 | 207 | 306 | 62 | 11450 | 1.05 |
| FAx1 R pin A on TT at fa90f72, 6 workers | 11281 | 182 | 10 | 50 | 11526 | 1.02 |
| FAx1 R pin A on TT at cc31283, 6 workers | 9846 | 44 | 9 | 52 | 9951 | 1.01 |

Two cuts made the difference. numpy's BLAS ran on a thread a core in the characterising
process, where the spread over the candidates of each round took 32 times the CPU of one thread
and its last bits depended on the core count (DR-62), so that process now runs BLAS on one
thread, as the fit workers did. The kernel search then took the largest share, and it now climbs
scikit-learn's likelihood with its own gradient, 3 to 5 times faster (DR-63). The first cut left
every CI sample library as it was. After the second the libraries were written again from the
runs of 13d5556 above. Their numbers moved by at most 0.16 %, every pin took as many points as
before, and every arc played back within the bound. FAx1 R pin A took the same 3792 runs and
played back at the same worst errors (0.16, 0.12 and 0.10 bound units for A->CON, A->SN:pos and
A->SN:neg). The step check, the stop test and the caps are as they were.

FAx1 R pin A at 68444c0 ran 3792 runs in 2375 s (3.18 core-hours): 2143 runs that the plain start
measured, at 1.53 s each, 684 of the ladder and reruns at 1.90 s, and 965 that failed at 6.53 s,
which took 55 % of its time (DR-64). The committed FAx1 R run at 7979a52 took 12.65 core-hours for
8954 runs over three pins, 5.09 s a run. Its baseline records 596 points whose plain start
failed, 188 started warm and 408 failed both ways, each tried from up to three warmer points.
At this run's times those failures would take about 4.2 core-hours in 3628 runs (a failed start
at 6.53 s, each warm try a transient at the warmer point and a seeded start), its other 5326 runs
about 2.3, and the kernel searches and the batch choice on eight BLAS threads about 0.4 for the
three pins. That leaves about 5.7 of the 12.65 core-hours that this split cannot place, because
that run's own stage times were not recorded.

### The whole set from baselines

`make baseline JOB=config/full.toml` after that run wrote 81 files (27 cells on three model
files) in 11 s: 718,267 bytes on TT, 670,787 on SS and 669,900 on FF, 2,058,954 in all, between
17,391 and 58,740 bytes a file (`doc/results/full/baseline.md`). Every surface stayed in float32:
rebuilt from the files, the tables of the five corners differ from those of the run's surfaces by
at most 5.75e-4 ps and 4.8e-6 relative. In the clean-clone CI run of d6e97ea the twelve TT
cells of the CI sample gave at most 4.87e-4 ps and the nine SS and FF cells 1.04e-4 ps. Fitted to the sizes of these files and of the CI
sample's, a file takes about 4.1 kB and 11.2 bytes a fitted point of each surface (within 16 % on
every file), so the whole set of 57 cells is estimated at 1.1 MB a model file at the 432 points
a pin that the full job's pins took at the median so far, and 1.6 MB at the cap of 640.

On a fresh clone of 9c3a216 with no `build/`, `make assemble JOB=config/full.toml` wrote the 15
libraries, the playback, interpolation, mapping and paths reports from the committed files in
34 s, with every pin capacitance taken from the files and no `build/runs` or `build/cache` made,
and `make signoff JOB=config/full.toml` then ended SIGNOFF PASS in 29 s. Every number of those
libraries equals the one in the libraries written from the run's surfaces to the six significant
digits that Liberty is printed with, or differs by one unit in the last (at most 0.001 ps and
1.0e-5 relative).

### CI

The clean-clone `.ci/run` of fb71ba5 (2026-12-23, with the cost split, one BLAS thread in the
characterising process and the kernel search's own gradient) on 2 cores (`taskset -c 0,1`,
`env -i` with an empty HOME, shared/ beside the clone), with nothing else running, ended with
exit 0 in 39 min 35 s. Both sign-offs ended SIGNOFF PASS, with `rebuilt` 9 of 9 and 6 of 6
against the CI sample libraries written at 13d5556, and the faults 2 of 2. The tests gave 742
passed and the two listed misses. The TT characterisation took 0.45 core-hours for 12,208
points, 1.11 times its ngspice time, and SS and FF 1.23 and 1.25 times theirs
(`doc/results/ci/cost.md`, `doc/results/ci_ffss/cost.md`). `make bench` on the same two cores
just before it gave 8.77 points per core-second of bare ngspice on BUFx2 R (0.114 s a point), 8.79
through the characteriser and 8.06 with one round of its fits. The kit median error was 2.23 % at
tt_0p70v_25c (R 2.81 %, L 2.11 %, SL 1.90 %), 3.11 % at ss_0p63v_100c (R 3.74 %, L 2.86 %, SL
2.58 %) and 1.97 % at ff_0p77v_0c (R 2.36 %, L 1.77 %, SL 1.63 %). The timed chain came within
10 % at every corner, the worst +5.68 % at tt_0p70v_25c with XOR2 B low and a rising input
(97.321 against 92.094 ps), and the mapping figures were those below.

| stage | wall time |
|---|---|
| install | 23 s |
| tests | 359 s |
| characterise (TT) | 843 s |
| liberty, baseline, report | 17 s |
| signoff (faults included) | 138 s |
| paths | 120 s |
| map, histogram | 6 s |
| inversion | 298 s |
| characterise-ffss | 538 s |
| the SS and FF stages after it | 32 s |

A clean clone of b18d522 on an AMD EPYC host (Zen 3, AVX2 only), pinned to 2 cores with an
empty HOME, was green in 44 min 51 s with SIGNOFF PASS in both sign-offs and `rebuilt` 9 of 9
and 6 of 6, so the committed samples were reproduced on another host and
`release1:ci:other-host` is gone. This session's host is an 8-core AMD EPYC too; the CI sample
characterised there at b091b7d, from an empty cache with 2 workers, wrote libraries equal to the
committed ones of that time.

The clean-clone `.ci/run` of 7fc2b2c (2026-12-22, with FAx1 on TT and the adder chain) on 2 cores
(`taskset -c 0,1`, `env -i` with an empty HOME, shared/ beside the clone) ended with exit 0 in
39 min 40 s, both sign-offs SIGNOFF PASS: tests 284 s (682 passed and the one listed miss),
TT characterisation 942 s (0.51 core-hours for 12,208 points, one run started warm), sign-off
140 s, paths 101 s, inversion 257 s, SS and FF characterisation 584 s. The whole set's inversion
map ran on the six other cores through its first 20 minutes, and nothing after that. This is
within the specification's 60 minutes and the goal of 40, and the TT stage within the 35 minutes
that the segmented short ramp is held to (R6-1), so `release1:perf:ci-time` is gone. The run of
5581db3 below took 89 min 56 s on this kind of machine two days before, so the time of the same
work can differ by more than twice between hosts and days.

The clean-clone `.ci/run` of 5581db3 (2026-12-22, with the repairs of DR-46 to DR-52) on 2 cores
(`taskset -c 0,1`, `env -i` with an empty HOME, shared/ beside the clone) ended with exit 0, and
`signoff run signoff/cornerwatch.toml` and `signoff run signoff/cornerwatch_ffss.toml` both ended
SIGNOFF PASS: the CI sample libraries rebuilt there equal the committed ones, which were
characterised on another set of cores of this machine. It took 89 min 56 s, past the 60 minutes
of the specification: tests 496 s (619 passed), TT characterisation 2316 s (1.27 core-hours for
12,208 points), sign-off 255 s, paths 221 s, inversion 566 s, SS and FF characterisation 1387 s.
Nothing else ran through the inversion stage; the SS and FF characterisation shared the machine
with runs on its six other cores. The same TT sample took 1.05 core-hours on this host a day
before and 0.36 at 1058100, and the CI of the landing of 5581db3 took 2437 s, so the time stands
in `signoff/pending` as `release1:perf:ci-time` with the figures of each run.

In the clean-clone `.ci/run` of commit 1058100 on 2 cores (`taskset -c 0,1`, `env -i` with an
empty HOME, 2026-12-20, nothing else running), again in that of 72f2ff2 (2026-12-21, with the
timed chain), and in that of a541225 (2026-12-21, with the slew study; 39 min 59 s, tests 172 s
with 581 passed, CI characterisation 910 s, paths 101 s), `signoff run signoff/cornerwatch.toml` and
`signoff run signoff/cornerwatch_ffss.toml` both ended SIGNOFF PASS. Every arc of the twelve CI
cells on TT and of the nine mapping cells on SS and FF was written. The worst playback errors of
the 23 TT arcs lay between 0.08 and 0.56 bound units (INVx1 R rise_transition), and those of the
24 SS and FF arcs between 0.09 and 0.41 (INVx1 R on FF). The fixed cases DR-33a, b and c played
back at 0.21, 0.35 and 0.12 on TT. Of the 21 pins on TT, 18 ran to the cap of 320 points, BUFx2 L
and XOR2xp5 SL A stopped at 304 and BUFx2 SL at 272; on SS and FF BUFx2 SL stopped at 272 and 240
and BUFx2 L on FF at 272. No side state was dropped. The kit median error was 2.23 % at
tt_0p70v_25c (R 2.81 %, L 2.08 %, SL 1.93 %), 3.13 % at ss_0p63v_100c (R 3.74 %, L 2.85 %, SL
2.60 %) and 1.95 % at ff_0p77v_0c (R 2.36 %, L 1.76 %, SL 1.61 %). Every table met its
interpolation share.

| flavour | mapped cells on TT | area (um2) |
|---|---|---|
| R | 21 INVx1, 43 NAND2xp5, 3 MAJIxp5 | 3.7325 |
| L | 21 INVx1, 46 NAND2xp5 | 3.6013 |
| SL | 3 INVx1, 16 NAND2xp5, 11 XOR2xp5 | 2.5078 |

With INVx1, NAND2xp5 and BUFx2 alone each of the six SS and FF libraries gave 67 cells and
3.6013 um2.

The timed chain of the CI libraries came within 10 % at all three CI corners in both XOR2
senses and both input edges: OpenSTA was 2.81 % to 5.58 % slower than the slowest ngspice
combination, the worst at tt_0p70v_25c with XOR2 B low and a rising input (97.233 against
92.094 ps), and every SDF session agreed with its SPEF session within 0.0002 ps. In the
clean-clone run of a541225 the slew study gave that path 95.118 ps with the enabled arcs' slews
(+3.28 %; u3/Y 8.26 ps against OpenSTA's own 15.76 ps and ngspice's 7.28 ps), and the worst of
the twelve became +4.15 % (B high, rising input, where nothing is assigned)
(`doc/results/ci/paths.md`). At tt_0p70v_25c the wire between BUFx2 R and AOI22xp5 L took 3.43 ps
for a rising and 3.32 ps for a falling path input in ngspice and 3.20 and 3.17 ps in OpenSTA,
against an Elmore delay of 3.28 ps from the ladder (2.75 ps) and its whole R into the A1 pin
capacitance of the written library (0.53 ps). Elmore is the first moment of the impulse
response; with a driver edge of about 30 ps the 50 % to 50 % delay of this ladder comes close to
it, and `tests/test_pathsim.py` holds it between 0.6 and 1.3 times Elmore. The SDF entry of
BUFx2 R (u1) is 30.1600 ps rising and 30.5832 ps falling; a bilinear interpolation by hand of its
cell_rise and cell_fall tables at the 20 ps input slew and the effective load that OpenSTA
computes from the SPEF (4.9206 and 4.7892 fF) gives 30.1601 and 30.5832 ps (`tests/test_sta.py`).

The run of 72f2ff2 took 25 min 8 s: 15 min 58 s up to the end of the TT sample's histograms, the
timed chain's 63 s included, 2 min 22 s for its inversion map and 6 min 48 s for SS and FF. The
tests took 106 s, against 22 s before the Dask tests (48 s alone on 2 cores, a cluster of two
worker processes) and the chain's ngspice tests (33 s) came in. The run of 1058100, before the
chain, took 23 min 35 s.

The clean-clone `.ci/run` of d6e97ea (2026-12-21, with the baseline stages) gave the same
playback, kit error and path figures as that of 72f2ff2, and both sign-offs ended SIGNOFF PASS,
but it took 52 min 21 s on the host of that session. There the CI characterisation on TT took
0.79 core-hours for the same 12,210 points that took 0.36 at 1058100, while `make bench` gave
0.168 s a BUFx2 point of bare ngspice (0.15 s in the facts of the architecture) and one kernel
search at 320 points took 5.8 s (1.5 to 5 s before), so the fits ran about twice as long. The two
baseline stages took 7 s together and the baseline tests about 30 s. The goal of 40 minutes
stood in `signoff/pending` as `release1:perf:ci-time` until the run of 7fc2b2c above met it.

| stage | wall time at d6e97ea | at 72f2ff2 | at 1058100 |
|---|---|---|---|
| install | 37 s | 33 s | 34 s |
| tests | 240 s | 106 s | 74 s |
| check-netlists | 1 s | 0 s | 1 s |
| characterise | 1453 s | 667 s | 665 s |
| liberty | 20 s | 8 s | 6 s |
| baseline | 4 s | - | - |
| report | 2 s | 1 s | 1 s |
| signoff (faults included) | 148 s | 77 s | 72 s |
| paths | 138 s | 63 s | - |
| map | 6 s | 2 s | 2 s |
| histogram | 3 s | 1 s | 1 s |
| inversion | 317 s | 142 s | 156 s |
| characterise-ffss | 740 s | 394 s | 388 s |
| liberty-ffss | 11 s | 6 s | 6 s |
| baseline-ffss | 3 s | - | - |
| report-ffss | 2 s | 1 s | 1 s |
| signoff-ffss | 8 s | 4 s | 4 s |
| map-ffss | 4 s | 1 s | 2 s |
| histogram-ffss | 3 s | 2 s | 2 s |

### Inversion map

The map of the twelve CI cells on TT in the clean-clone `.ci/run` of 1058100
(`doc/results/ci/inversion.md`) found one root for each of the 46 arc edges, between 0.424 and
0.570 V: R 0.525 to 0.570 V, L 0.474 to 0.519 V and SL 0.424 to 0.470 V, and every edge is in
the map. Line and bisection roots agreed within 0.7 mV (R), 0.8 mV (L) and 0.7 mV (SL), and the
largest step check was 0.09 mV. The step checks of MAJIxp5 R B and C (0.02, 0.03, 0.01 and
0.05 mV for B rise, B fall, C rise and C fall) and of AOI22xp5 L A1 fall (0.02 mV) held their
finer run at the standard run's node voltages. The 4-D surface roots lay within 8.2 mV of the
line roots (AOI22xp5 L B2 fall, whose g moves 0.040 ps per mV). At 0.45 V, BUFx2, INVx1 and
NAND2xp5 B fall are inverted in R and L but not in SL; from 0.63 V up every arc has a positive
temperature coefficient. A linear derate from tt_0p70v_25c misses ngspice at 0.45 V by -18 to
-55 % at -40 C and by -13 to -35 % at 125 C. The same map on the surfaces of the `make run`
(`doc/results/default/inversion.md`) has the same line and bisection roots, since these do not
depend on the surfaces; only its 4-D roots and derate factors differ.

The committed libraries of the CI sample are in `lib/ci/` and `lib/ci_ffss/`; `make check`
rebuilds them and the sign-off holds the two copies to 1 % or 0.5 ps.

The design review, with the failing case of every finding, is in `doc/design_review.rst`.
