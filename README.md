# upkeep-sigma

upkeep-sigma is a regression bench for the statistical timing of the sky130 high-density cells. It turns the kit's own process statistics into process-parameter spreads by backward propagation of variance (BPV), propagates those spreads through the kit's cells into Liberty variation tables (LVF) beside nominal NLDM tables, and is meant to say when a model file, an ngspice option or a corner moves the statistical timing that goes to sign-off, and why. Every number it writes comes from its own ngspice runs.

The method follows "Statistical Circuit Modeling" (McAndrew), sections 3 to 5.

## Design

We go from devices to cells, and we keep the two kinds of variation apart. Die-to-die (global) spread moves every transistor of a die together and belongs to corners. Within-die (local) spread moves each transistor on its own, and it is what Liberty's `ocv_sigma` tables hold, because STA adds them along a path as a root-sum-square.

- Device benches measure Vtr, Vts, Idr and Ids of nfet_01v8, pfet_01v8 and pfet_01v8_hvt on a wide/long and a wide/short device.
- Global targets sigma(e) come from the kit's `mc` section, 200 samples with fixed seeds. Sensitivities and curvatures come from plus and minus 3 sigma differences of Vfb, dL, mu0 and Vtl. The oxide enters by forward propagation and is subtracted from the targets.
- Local targets come from the corner's mismatch section (`tt_mm` at tt), at every transistor size of the library's cells, read from their netlists, and at the bench's wide devices. Each size is one deck of 200 instances loaded once after `setseed 1`, so the kit draws every instance, every size draws the same normals, and one load replaces 200. The local parameters are those that the mismatch section draws, read from its text. A live mismatch term inside an instance's `delvto` is Vfb and one inside `mulu0` is mu0. On the kit as installed only the threshold term is live, so each size is solved for Vfb alone by least squares against Vt and ln Id, and the report gives each row's residual and the kit line of each parameter.
- Both solves use the quadratic variance model, solved for sigma(p) by non-negative least squares and iterated until the spreads hold to 1 %. A Monte Carlo of 1000 Latin hypercube samples on the solved spreads proves the device sigma within 10 %, for each kind.
- Cells are simulated from the plain kit netlists and written as Liberty with `ocv_sigma_*` tables, early and late, from the local spreads only. Parallel fingers that share gate, source and drain, bulk, device type and size form one group, moved together by sigma / sqrt(n). At every sigma point the cell runs at nominal and at plus and minus 1 sigma of each local parameter of each group. These runs are copies of the cell in one deck, each with its own sources and load, so they share every timepoint and each change is taken against copy 0 of the same transient. In a first `check plan` run, separate runs on the cheaper plan below, with linearly interpolated crossings, moved clkinv_8's sigma entries by up to 0.6 ps at its largest load, because each run placed its own timepoints. The deck of copies runs at a tenth of the plan's reltol, because in a `check plan` run with the copies at the plan's own reltol a change of integration method to gear moved xnor2_1's early cell_rise sigma by 0.52 ps of 43.8 ps, and in another at half the step buf_1 still missed. A pin's `max_capacitance` and `max_transition` are the largest load and slew of its own tables.
- Each transient follows one plan. The maximum step is 1/25 of the faster expected output transition, and a run whose step comes out more than 10 % over 1/25 of the faster measured transition runs again with the measured value. The input ramp is written as eight segments, so that every corner is a breakpoint and the step can't cross the ramp in one go. The window of each edge is the ramp, two delays and six transitions for the nominal run and four for the sigma deck, since internal energy at large loads is a small difference of the supply's energy and C V^2, and in a sample build with four transitions in each window clkinv_8's rise_power came out negative at its largest load. `chgtol` is 1e-18 C, because the default 1e-14 C is several times the charge on a femtofarad node. The output's crossings lie on a cubic through the two timepoints on either side, since linear interpolation misses a smooth edge by about h^2 / 8 tau, and the miss turns with the crossing's place between timepoints. `check plan` holds the plan to a settled reference (see the table of commands).
- Every side state that sensitises an arc gets its own timing group with a `when` for exactly that state, and each arc also gets one group without `when` that holds its slowest state, for tools that ignore `when`.
- Pin capacitance is the charge into the pin over the whole switching event, from the start of the input's ramp until the output has settled, divided by the swing. Each pin's rise and fall figure is taken at the smallest slew and the smallest load of its arcs' tables, and is the greatest over the pin's sensitising side states. It holds the charge that flows through the gate-to-drain capacitances while the output switches. Leakage is read at every input state and internal energy per output edge, less leakage and, on a rise, less the load's C V^2. The leakage taken off an edge is the mean supply current over the ten steps before each end of its window, because the trapezoidal rule rings from step to step after an edge.
- Each arc starts from the kit's index grid. Where bilinear interpolation misses a simulated midpoint of an interval, or the centre of a cell of the table, by more than 2.5 % and by more than 1 ps, the midpoint joins the index. The 1 ps floor is half of the 2 ps in the accuracy bound of 5 % or 2 ps, and it keeps delays that cross zero from asking for points that a relative figure would never settle. Once the nominal tables hold, sigma runs at every point of the index and at the centre of every cell, each sigma deck on the plan of its point's own nominal transition. Where the bilinear interpolation of any of the eight sigma tables of a side state misses a centre by more than 5 % and by more than 0.1 ps, both midpoints of that cell join the index. The nominal and the sigma rounds share at most three per axis, and the nominal probes do not run again on the intervals that sigma splits, since each of them held already. A sigma round past the third is refused, the grid keeps its three rounds, and the cell report and the run's exit status name the cell and its miss. Every entry of every table, nominal and sigma, comes from a run at its own point, and each timing group carries its own `index_1` and `index_2`.
- A centre probe runs only the parameters that carry most of the variance at its cell's four corners. It leaves out those of smallest share while their summed share stays within 1 % of every early and late variance at every corner, and its corners are read on the same parameters. `cells --compare-probes` runs each reduced probe on all parameters as well and reports whether both pick the same midpoints.

ngspice runs inside the process through libngspice's shared API. A deck is loaded once and serves many points through `alter`, `alterparam` and `reset`. Model subsets that hold only the three devices are cut from the kit's combined library into the cache folder (`$UPKEEP_CACHE`, or else `build/cache`), so a load takes a fraction of a second.

## Running

On a fresh machine with the kit in `$PDK_ROOT`, ngspice with libngspice, and Rust (an empty `HOME` needs `RUSTUP_HOME=/root/.rustup`):

```sh
bash .ci/setup && cargo run --release -- sample
cargo test --release
```

The first command installs what the build needs, solves the global and the local spreads at tt_025C_1v80, runs both device-sigma proofs and writes the sample library of clkinv_8, xnor2_1, nand2_1 and buf_1 to `build/sample/`. The main job of the design, `upkeep-sigma bench`, is not built yet, so `sample` runs it as far as it is built today. The second command runs the tests.

The steps can also be run one at a time. `cells` runs the arcs of its cells in worker processes, `--jobs` of them (by default one per core), each in its own folder `build/run/worker-K/`, and writes the same library whatever the count.

| command | writes |
|---|---|
| `upkeep-sigma devices --corner tt_025C_1v80` | nominal device measures on stdout |
| `upkeep-sigma solve --kind global --corner tt_025C_1v80` | `build/bpv/global_tt_025C_1v80.toml`, sigma(p) with units, and `reports/solve_global_tt_025C_1v80.md` |
| `upkeep-sigma solve --kind local --corner tt_025C_1v80` | `build/bpv/local_tt_025C_1v80.toml`, the parameter set with its kit lines and the spread of each drawn parameter at every size, and `reports/solve_local_tt_025C_1v80.md` |
| `upkeep-sigma check device --kind global --corner tt_025C_1v80` | one line per device and measure, then the worst; exits 3 past 10 % (`--kind local` does the same for every size) |
| `upkeep-sigma cells --corner tt_025C_1v80 --cell sky130_fd_sc_hd__clkinv_8 --out build/sample` | `build/sample/upkeep_sigma__tt_025C_1v80.lib` from the local spreads, and beside it a report of the runs, their CPU, the transistor groups, the points each grid gained for nominal and for sigma, and the sigma probes. `--before lib/sample/before.toml` sets each cell's runs and CPU beside those of an earlier landing. A third file beside them, `upkeep_sigma__tt_025C_1v80.misses.toml`, names each refused sigma round's cell, arc, side state, figure, point and size. Exits 3 where a round is refused, after writing all three |
| `upkeep-sigma cells ... --copied sky130_fd_sc_hd__xnor2_1 --copied-from lib/sample/upkeep_sigma__tt_025C_1v80.lib` | as `cells`, with each copied cell's group taken as it stands from a library of the same corner, header and conditions instead of simulated. The Liberty header names the copied cells and their source and keeps the whole command, and the report names the copied cells. CI builds the sample so (see CI) |
| `upkeep-sigma cells ... --compare-probes` | as `cells`, with every centre probe on fewer parameters run on all of them too, and a section on whether both pick the same midpoints; exits 3 where they do not, and names each such centre in the misses file |
| `upkeep-sigma check plan --corner tt_025C_1v80 --cell sky130_fd_sc_hd__clkinv_8 --benchmark` | every side state at the kit's first, middle and last slew, each at its smallest and largest load, against a settled reference (a tenth of the step, `reltol=1e-4`). Each delay and transition must lie within 0.1 % or 0.05 ps and each early and late sigma entry within 0.5 % or 0.025 ps, under the default options, `method=gear` and reltol over ten. `--slew` picks positions, `--benchmark` also runs the first plan for CPU per run. Writes `reports/plan_tt_025C_1v80.md` or `--report`, exits 3 past a bound |
| `upkeep-sigma check nominal --corner tt_025C_1v80 --cell sky130_fd_sc_hd__clkinv_8 --library build/sample/upkeep_sigma__tt_025C_1v80.lib` | pin capacitance, leakage and internal energy of a built library against second simulations and a hand calculation, in `reports/nominal_tt_025C_1v80__clkinv_8.md`, named after the corner and the cells, with the lines past their bound in `reports/nominal_tt_025C_1v80__clkinv_8.misses.toml` beside it; exits 3 past a bound |
| `upkeep-sigma check sigma --corner tt_025C_1v80 --cell sky130_fd_sc_hd__clkinv_8 --library build/sample/upkeep_sigma__tt_025C_1v80.lib` | early and late at the table point where they split the most, among sigmas of 1 ps or more at points that refinement added to the kit's grid, against a second simulation through one fresh deck of cell copies, each carrying its shifted `delvto` on a copy of the kit's device subcircuit, both as the library holds them and as the table code gives them now; in `reports/sigma_tt_025C_1v80.md`, exits 3 past 0.5 % or where early and late lie within 2 % |
| `upkeep-sigma writer-sample --out tests/cases/liberty/sample.lib` | the writer tests' made-up library, which a test compares with the committed copy |
| `upkeep-sigma pending signoff/pending` | the open items, failing on a key that may not stand on the list |
| `upkeep-sigma listed miss:step5:sigma-grid-rounds build/sample/upkeep_sigma__tt_025C_1v80.misses.toml` | the misses that a listed step wrote against its row on `signoff/pending` and the row's expected misses in `signoff/listed/`, one line each; exits 3 where they disagree |

Every command exits 0 where it ran and each figure held its bound, 3 where it ran and a figure missed, and 1 where it could not run. A usage error ends with clap's 2, so a mistyped option can never pass for a miss.

## Sign-off

The project needs `signoff`, the sign-off tool on this machine. `signoff run signoff/sample.toml` judges the sample library against fresh ngspice runs, and only a last line reading SIGNOFF PASS is signed off. `.ci/run` runs it whole on every landing. What it does not judge (sigma tables, device sigma, and the later cases, paths and bench) or judges only roughly (capacitance, leakage and energy within a factor of 1.35) is the project's own to prove, and `signoff/pending` lists every part that is not met or not built yet.

Each row of `signoff/pending` has a key and a reason, and the key decides what the row may be.

- `unbuilt:AREA:ITEM` is a part of the design that is not built yet.
- `miss:AREA:ITEM` is a failing case of our own or a finding, with its measured figure. AREA names the project's check that it concerns, as in `miss:step5:review2-early-side-state`.
- `NAME:CHECK:ITEM`, with NAME a configuration in `signoff/`, is an item that signoff prints. Where signoff itself is wrong, the reason starts with `tool:` and the row keeps signoff's key.

The accuracy checks (signoff's `arcs` and `reference`, and our `proof:device-sigma`, `proof:cell-sigma`, `proof:path-sigma` and `ci:timed-paths`) may stand on the list only as `unbuilt:`. `upkeep-sigma pending` fails on such a row under any other prefix, on an unknown prefix, and on a `miss:` or `unbuilt:` key that names no check.

A `miss:` row whose check runs in CI makes that check a listed step. Its command writes the misses it found beside its report, each with its cell, arc, side state, figure, point and size. The row names a committed file in `signoff/listed/`, named after the key, that gives each expected miss with its size written as the row writes it. `upkeep-sigma listed` compares the two, and the step passes only where the command exits 3, each miss found is named, each named miss still occurs and each size agrees with the row to the row's last digit. An expected miss of a cell that the run copied instead of simulating can't be seen, and the comparison names it as not compared.

## CI

`.ci/run` installs what it uses, runs the tests and then the CI set below, and prints each step's time beside the core count. The times below come from one run of `bash .ci/run` with an empty `HOME` on a fresh clone of commit 30edd18, pinned to two cores with `taskset -c 0,1` on this machine, 2264 s in all. It ended in SIGNOFF PASS with the early and late swap fault caught.

| step | what it runs | time on 2 cores |
|---|---|---|
| tests | `cargo test --release` | 647 s |
| solve-global, device-proof-global | global solve and its proof at tt_025C_1v80 | 86 s and 206 s |
| solve-local, device-proof-local | local solve and its proof at tt_025C_1v80 | 80 s and 91 s |
| check-plan | `check plan` on clkinv_8 and nand2_1, all 18 of their points, into `build/plan_tt_025C_1v80.md` | 84 s |
| sample-library | listed step: clkinv_8, nand2_1 and buf_1 rebuilt at tt_025C_1v80 with 25,856 cell runs, and xnor2_1 copied from `lib/sample` | 886 s |
| check-nominal, check-nominal-listed, check-sigma | second simulations of the sample library, the second of them a listed step | 12 s, 16 s and 2 s |
| signoff-sample | `signoff run signoff/sample.toml` with the early and late swap fault | 151 s |

The two listed steps run through `listed_miss` in `.ci/listed`. Each passes only where its command exits 3 and `upkeep-sigma listed` finds its misses in agreement with its row (see Sign-off), so a usage error, a crash, a check that passes, a miss that the row does not name or one larger than the row's figure fails CI. `tests/ci.rs` runs `listed_miss` on each of these cases.

With sigma at every index point the four sample cells don't fit. In one run of all four on two cores (`taskset -c 0,1`, `--jobs 2`, commit a9ed167, whose tables differ from today's only in pin capacitance, a change that adds no run) they took 2754 s. The other steps took 1007 s in a run of 790eb15 and 1378 s in the run above, so all four would come to 63 to 69 minutes before the 6 minutes that the cell-sigma proof will need. The sample step therefore rebuilds clkinv_8, nand2_1 and buf_1 and copies the group of xnor2_1 from `lib/sample` (`cells --copied`), and the written header names the copied cell and its source. The `[[rebuilt]]` check then holds three of the four cells to the code. xnor2_1 is held to it only by the offline run of all four, which rewrites `lib/sample` whenever the sources change it, and `signoff/pending` lists this as `miss:ci:two-core-budget`. The architecture has CI rebuild all four, which waits on the issues that cut the cost of the sigma tables. The three rebuilt cells took 886 s, 166 s over the sample step's 12 minutes.

The plan check's other 30 points (xnor2_1 and buf_1) and its CPU benchmark run offline into `reports/plan_tt_025C_1v80.md`. The local solve and proof at one ss and one ff corner, the cell-sigma proof, the nine-corner library's sigma points, the bench proofs, mapping and paths are not built yet, so they are not in the set.

## Dependencies

Every crate the design names is served by crates.io. We use clap, nalgebra, serde with toml, rand_chacha with rand_distr, and liberty-db. liberty-db reads the kit's Liberty headers and index grids, and it reads our own libraries back, `ocv_sigma` tables and `when` groups included, in the tests and in `check nominal`, so we keep no Liberty parser of our own. serde_json and sha2 come with the workers and the result cache, which are not built yet. libngspice is linked from the machine through pkg-config. The Liberty writer is ours.
