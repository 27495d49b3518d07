# gantrim

gantrim is the clock generator of a DDR memory controller on SKY130 at 1.8 V. It is an all-digital PLL that makes 600 to 800 MHz in 50 MHz steps from a 50 MHz reference, with integer division from 12 to 16, followed by a duty-cycle adjuster and an output buffer for 200 fF. Every analog block is designed at transistor level on the sky130A kit. The fine bank alone tracks temperature: a band search chooses the coarse band once at start-up with the fine code at mid-scale, and that band is held for as long as the loop stays locked, wherever in -40 to 125 °C the chip started.

```
 ref 50 MHz ─┬──────────────► TDC (16 taps) ──q[15:0]──► logic (clk = ~ref)
             │                   ▲ div                     │ band search, PI filter,
             │   div ◄── divider (TSPC, N 12..16) ◄──┐     │ lock detect, registers
             │                                       │     ├─ coarse[5:0], fine[5:0], unit[30:0] ─► DCO
 bias (Vgs/R, res_high_po) ─ nbias ─► DCO: 3-stage starved ring ┘   [drawn in Magic, extracted]
                                       └─ out ─► DCA ─► output buffer ─► clk_out (200 fF)
```

The DCO is the one drawn block (`layout/`, 954 by 426 um). Every other block is simulated on its schematic with estimated wire loads. The extracted ring runs at 0.628, 0.640 and 0.616 of its bare schematic at tt, ss and ff (band 0 at full fine code, lowest over -40, 27 and 125 °C, `ring` bench of `signoff/dco.toml`; datasheet section 2.2.1).

## 1 Results

The table below gives the figures against the specification's limits, from the whole CI run described in section 2 (`signoff run signoff/dco.toml` for the drawn DCO alone and `signoff run signoff/gantrim.toml`, every bench at tt_1v80_27c, ss_1v71_125c and ff_1v89_m40c, the carry bench at tt with five mismatch samples). The DCO has a 6-bit coarse bank of 63 MIM units a ring node, and its fine bank has binary bits 5 to 0 and 31 equal units for bits 10 to 6, whose thermometer lines leave the logic from flip-flops, so the dco cell holds no kit gate. An amplifier holds the fine bank's dump node at the ring's control node, and every fine unit is cascoded. The DCO is drawn in Magic, and every DCO, carry, model and loop figure comes from its extracted layout, with the other blocks on their schematics. Each row names its bench and its source. Rows that are not met or not built are listed in `signoff/pending`, which CI prints.

| Figure | Limit | Value (tt, ss, ff) | Bench | Source |
|---|---|---|---|---|
| Band 0 at full fine code of the drawn DCO alone, lowest over -40, 27 and 125 °C | ≥ 800 MHz | 1472, 1138, 1906 MHz | `ring` (`signoff/dco.toml`), bench reference on `nbias` | extracted layout |
| Lowest band, worst temperature | ≤ 600 MHz | 270.6, 191.1, 394.4 MHz | `dco` | extracted DCO layout, schematic bias |
| Highest band, worst temperature | ≥ 800 MHz | 1544, 1152, 2034 MHz | `dco` | same |
| Band 0 at full fine code, slowest temperature | plan: ≥ 965 MHz at ss | 1544, 1152, 2034 MHz | `dco` | same |
| Band 63 at mid fine code, fastest temperature | plan: ≤ 522 MHz at ff | 348.8, 241.9, 519.2 MHz | `dco` | same |
| Adjacent band overlap | ≥ 25% | 81.23, 80.28, 80.81 % | `dco` | same |
| Largest fine step, bands in use | ≤ 250 kHz | 227.6, 220.4, 232.9 kHz | `dco` | same |
| Largest fine step at every carry of the 800 MHz band, five mismatch samples | ≤ 250 kHz at tt | 229.2, 227.6, 218.1, 236.2, 222.1 kHz | `carry` | same, with the kit's mismatch drawn by fixed seeds |
| Fine headroom over drift | ≥ 1.2 | 2.685, 1.756, 8.593 | `dco` | same |
| Lock through both 1 ms ramps, N 12 and 16 | 1 | 1, 1, 1 | `model` | model on the corner's block measurements (extracted DCO) |
| Integrated jitter, 10 kHz to 25 MHz, estimate | ≤ 15 ps at tt (stretch 12) | 12.46 at tt (14.19 at ss, 12.21 at ff, no limit there); stretch not met | `model`, noise budget | estimate from simulated sensitivities and device noise, extracted ring, model loop |
| Bandwidth over N 12 to 16 | 0.7 to 1.3 MHz at tt | 1.032 to 1.097 at tt (0.681 to 0.824 at ss, 2.089 to 2.107 at ff, no limit there) MHz | `model` | model |
| Peaking over N and gain spread | ≤ 2 dB | 0.010, 0.510, 0.018 dB from 4 tau step trains, which understate the small-signal peaking; the small-signal figure is not built yet (pending row review_tl3_tc3) | `model` | model |
| Duty after correction | 48 to 52% | 37.98 to 49.65 over the corners and samples (not met) % | `duty`, logic in d_cosim, 5 mismatch samples | schematic with estimated wire loads |
| Duty before correction | reported | 26.6 to 45.8 % | `duty` | same |
| Lock at tt and at every corner | 1 | 1, 1, 1 (settling run locked after 40, 41 and 37 cycles from code 15; step -3, -4 and -4 codes and correction -5, -7 and -7 LSB) | `loop`, settling run and transistor cycles | settling run: behavioural ring and divider fitted at the corner, TDC and gates on transistors; cycles: extracted DCO, other blocks on schematics with estimated wire loads |
| Reference spur | ≤ -35 dBc | -61.82, -67.70, -58.22 dBc | `loop`, transistor cycles | same |
| Power at 800 MHz | ≤ 24 mW at tt | 5.20 at tt (4.26 at ss, 6.25 at ff) mW | `loop`, transistor cycles | same |
| Model against transistors, phase step, from the transistor run's own start phase | ≤ 20% | 7.83, 14.39, 12.00 %; three phases across the lock bin: at most 8.26, 21.64 and 18.56% (failure notes 5.22 and 5.23) | `loop`, transistor cycles and the model's step | extracted DCO and model |
| Logic bench failures | 0 | 0 of 43 cases | `logic` (`make logic`) | logic around a plant model |
| Unknown outputs after reset | 0 | 0 | `reset` (`make reset`) | Icarus, zero delay |
| Setup and hold slack, slow and fast | ≥ 0 ns | 1.589 and 0.198 ns | `flow` (`make flow`) | stock OpenROAD flow, routed |
| Route violations | 0 | 0 | `flow` | same |

The closed loop is judged in the specification's two-run form, because the whole transistor loop costs about 1.5 CPU-seconds a simulated ns alone and more beside other runs. The settling run places the transistor TDC and every boundary kit gate, with the logic in d_cosim, around a behavioural ring and divider fitted to the DCO and divider measurements that the same bench makes at its corner. It starts 7 TDC codes late and runs until 20 reference cycles after lock, and gives `locked` with the conditions of section 2. Ten reference cycles on transistors alone then start in lock in the acquisition gear, take a 4 tau step of the reference after the second cycle, and must show a code change of 4 within one code and a fine-code correction of the right sign. The spur and the power are taken over the four reference cycles that end on the stepped edge. The logic's outputs are 0 at the operating point, so the transistor cycles start from fine code 0 and jump to the presets 100 ps later. The dump amplifier keeps that jump off the fine gate line, so the kit OR gates that used to hold the presets through the operating point are gone (failure notes 2.19 and 5.15). The warm-started runs use a build of the logic whose settling wait is 16 cycles, because they start from an operating point with settled bias lines, while the model's cold starts use the product's 6144 cycles. The logic holds the divider in reset from its own reset until a search or an acquisition begins, so the warm starts place the divider's phase themselves through the bench-only select of the top netlist's reset multiplexer, and hand the reset back to the logic once it has released it (failure note 1.9). The agreement compares the divider-edge times after the step with the model's phase after the same step, as the largest difference in percent of the largest correction. The scored model run starts at the frequency offset measured before the step and where the transistor run's own reads before the step put the divider edge inside the lock code's bin (`cycles_start_phase`, in bins above the bin's lower edge). The bench's TDC run saves the 16 tap nodes, and its thresholds are the tap times moved by two flip-flop offsets, one for each sense of tap, fitted to its staircase, because the bins alternate near 59 and 6 ps at tt and the lock code's bin is a narrow one (failure note 5.23). The model run takes these thresholds. The loop's TDC reads about two bins later than the bench's, so the alignment makes five code checks before the loop closes, each aimed from the reads so far where the next read narrows that offset most, and the last into the middle of the lock code's bin. The start phase's bins are the thresholds moved by the one offset that best fits the alignment's reads, inside the range that the two loop cycles before the step allow, `cycles_start_phase` is in widths of the lock code's bin, and `cycles_phase_misfit_ps` is the largest distance by which a read then lies outside its bin. Three more model runs at 1/6, 1/2 and 5/6 of the lock bin give `agreement_spread_pct` (their range) and `agreement_worst_pct` (their largest) beside it.

The model is an ngspice deck at the reference rate. A Verilog-A DCO compiled by OpenVAF integrates the excess phase from a table of the ring's frequency by band, fine code and temperature, B-sources make the TDC's thermometer bits at its thresholds (tau apart in the model bench, measured one by one in the loop bench's agreement run) and the divider's edges, and the same SystemVerilog runs through Verilator in d_cosim. The model bench measures its table at its corner (every band at -40, 27 and 125 °C and the bands it settles on every 20 °C), checks that the divider counts N right after a release from a state off its count cycle, then runs a cold start for N 12 and 16, both 1 ms temperature ramps from lock for N 12 and 16, and dithered step trains for N 12 to 16 at the corner's lowest and highest loop gain. The noise budget sums TDC quantization, ring noise from the impulse sensitivity function and `.noise` of the ring's devices, and DCO quantization, each shaped by the loop's transfer. It is an estimate and says so.

CPU time of each bench in the whole CI run of commit f349c85, with the other benches beside it on 8 cores, as each bench prints it: dco 370.0, 407.4 and 392.6 CPU-seconds at tt, ss and ff; carry 132.6 to 150.8 a sample at tt; model 1141.9, 1083.9 and 1048.5; duty 191.9 to 268.4 a run (18 runs); loop 941.7, 911.8 and 1081.2. Every bench command runs under `benches/budget.py`, which prints `cpu_total_s` (user and system time of the bench and its children) beside `cpu_budget_s`, the plan's budget, and says on stderr when the budget is passed. The budgets are dco 4.5, carry 2.5, model 9, duty 2, loop 16, logic 1 and flow 12 CPU-minutes a run. The dco, model and duty benches are over them at every corner, the carry bench in one sample of five and the loop bench at ff, and they are listed in `signoff/pending` (rows dco_cpu, carry_cpu, model_cpu, duty_cpu and loop_cpu).

## 2 Use

`make` builds everything from source: the xschem netlists of the leaf cells, the Verilog-A DCO of the model (OpenVAF), the Verilator libraries of the logic for ngspice's d_cosim, and the logic benches. `make test` is CI: it runs the unit tests, then `signoff run signoff/dco.toml` (the drawn DCO alone) and `signoff run signoff/gantrim.toml`. The targets below run outside CI, and their results are recorded here or in the documents named.

| Target | Runs |
|---|---|
| `make loop` | the full transistor warm start at tt, 7 codes from lock, until 20 reference cycles after the lock flag, and `doc/plots/lock_tt.png`. It prints a progress line on stderr every 30 s of wall time while it measures the blocks and every 10 ns of simulated time in the transistor run (time, TDC code, fine code, lock and loss flags) |
| `make noise` | the noise budget at tt and `doc/plots/phase_noise_tt.png` (phase noise by source) |
| `make steps` | DCO decks at tt: a band change, a fine-code change, a jump of the fine code from 0 to 2047 with the fine gate line's move, and the phase kick at the crossings 512, 1024, 1088 and 1536 against a twin ring (failure notes 5.3, 5.7, 2.19 and 2.21) |
| `make layout` | the DCO's layout from its scripts (`build/layout/dco.gds`) and its extracted netlist with joined fingers (`build/layout/dco_extracted.spice`); `make` builds it too |
| `make layout-plot` | `doc/plots/dco_layout.png` from the built layout, drawn by KLayout |
| `make crossings` | each leaf block's shortest bench at the corner crossings, the table of `doc/crossings.rst` |
| `make bias_startup` | bias and DCO after a 100 ns supply ramp through the 6144-cycle wait at the three corners, each bias line against its final value at the first count |
| `make comparator_corners`, `make dca_corners` | the comparator and DCA benches at the three corners |

The loop bench reads a loop as locked only if its first code is the planned one within one code, the lock flag rises and stays, no loss-of-lock flag appears, every code from the lock flag on is within 2 of code 8, at least 20 cycles follow the flag, and the output over those cycles is within 0.05% of 800 MHz.

The last `make loop`, run in a detached worktree of commit 9a02745 (before the decoder moved into the logic and before the dump amplifier; not run on the present cell) with other runs beside it, locked at tt by these conditions: it started at code 15 (band 14, fine preset 1059), the lock flag rose 38 loop cycles later, and the 20 cycles after it ran at 799.963 MHz with code 7 and fine code 1058 in every cycle, a spur of -71.5 dBc and 5.04 mW. It took 1937 CPU-seconds, 1558 of them in the transistor run, and 34 minutes of wall time. `doc/plots/lock_tt.png` is its plot (schematic with estimated wire loads). The earlier run of commit b258fea, before the bias filters, the present gains and the six-bit coarse and segmented fine banks, locked after 61 cycles with a spur of -64.8 dBc in 8833 CPU-seconds.

`make bias_startup` ramps the supply in 100 ns and runs the bias and the DCO on transistors through the sequencer's 6144-cycle wait (122.9 us) at the three corners, and compares each bias line at the band search's first count with a run started from the operating point. On the present cell (commit 219bc24) every line was within 0.27, 0.34 and 0.29 mV of its final value at tt, ss and ff, against 1 mV, the fine gate line being the slowest, in 8545, 7395 and 17,103 CPU-seconds (failure note 2.22).

`make noise` at tt, with the tracking gear at reset (Kp 1, Ki 1/64), run in a detached worktree of commit 9a02745 (not run on the present cell), gave an estimated 12.52 ps rms from 10 kHz to 25 MHz: 12.04 ps from the ring inside the loop (10.37 ps of it from its two control lines), 2.50 ps from TDC quantization and 2.35 ps from DCO quantization, with a free-running ring at -93.1 dBc/Hz at 1 MHz. It took 519 CPU-seconds, and drew `doc/plots/phase_noise_tt.png` (schematic with estimated wire loads, the model's loop transfer). The model bench's own budget in the CI run gave 12.49 ps at tt.

The project needs these tools on the PATH: ngspice 45 with XSPICE and d_cosim, OpenVAF, xschem, Magic, Netgen, KLayout (its Python module draws the layout picture), Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line that `signoff` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off. The last whole CI run (`.ci/run` in a fresh clone of commit 19efece with an empty HOME, on 8 cores, under `/usr/bin/time -v`) took 3761 s (63 minutes) of wall time and 16,581 CPU-seconds (276 CPU-minutes: 16,449 user and 132 system), against the 180 CPU-minutes that a two-core machine needs (pending row review_fc5). It passed. `signoff run signoff/dco.toml` ended SIGNOFF PASS: DRC, LVS and extraction of the drawn DCO passed, drawn_range_high was met at the three corners, and the layout fault was caught. `signoff run signoff/gantrim.toml` ended SIGNOFF OPEN after 487 unit tests passed: 21 of 22 spec items passed in 2435 s, and duty_corrected failed as listed in the pending list. The fault phase took 1158 s, and all three faults were caught, dco_segment_weight now by a patch that changes the drawing with the schematic. Every spec figure of the table above is the same in that run and in the run of commit f349c85 before it (46.5 minutes, 14,424 CPU-seconds), whose CPU times per bench section 1 gives; the benches took 5 to 25% more CPU in the later run. The run of f349c85 failed only because the tdc_long_taps fault stopped the model bench in a threshold fit that the bench does not use (failure note 5.23), which commit 19efece removed. Python packages are listed in `requirements.txt`.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics, the sources of the leaf cells |
| `netlist/` | SPICE above the leaf cells, with the kit gates at every digital boundary |
| `rtl/` | loop logic in SystemVerilog, `clkgen_ctrl` at the top |
| `tb/` | logic bench around a plant model, and the reset test |
| `benches/` | ngspice decks, the behavioural blocks of the settling run in `behav/`, the co-simulation harnesses in `cosim/`, and the command benches `dco.py`, `model.py`, `duty.py` and `loop.py` |
| `model/` | the Verilog-A DCO, the model deck and the noise budget |
| `flow/` | the logic's stock OpenROAD flow |
| `layout/` | Magic scripts of the drawn DCO (one a part and the top cell), the partial schematics' cutter, the finger merger of the extracted netlist and the layout picture |
| `signoff/` | sign-off configurations (`gantrim.toml` for the clock generator, `dco.toml` for the drawn DCO alone), locked limits and the pending list |
| `doc/` | datasheet, design review, design failures, crossings and plots |
| `tests/` | unit tests, planted faults and test cases |
