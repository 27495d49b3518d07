# gantrim

gantrim is the clock generator of a DDR memory controller on SKY130 at 1.8 V. It is an all-digital PLL that makes 600 to 800 MHz in 50 MHz steps from a 50 MHz reference, with integer division from 12 to 16, followed by a duty-cycle adjuster and an output buffer for 200 fF. Every analog block is designed at transistor level on the sky130A kit. The fine bank alone tracks temperature: a band search chooses the coarse band once at start-up with the fine code at mid-scale, and that band is held for as long as the loop stays locked, wherever in -40 to 125 °C the chip started.

```
 ref 50 MHz ─┬──────────────► TDC (16 taps) ──q[15:0]──► logic (clk = ~ref)
             │                   ▲ div                     │ band search, PI filter,
             │   div ◄── divider (TSPC, N 12..16) ◄──┐     │ lock detect, registers
             │                                       │     ├─ coarse[4:0], fine[10:0] ─► DCO
 bias (Vgs/R, res_high_po) ─ nbias ─► DCO: 3-stage starved ring ┘
                                       └─ out ─► DCA ─► output buffer ─► clk_out (200 fF)
```

## 1 Results

The table below gives the figures measured so far against the specification's limits, from the whole CI run described in section 2. Each names the run that made it and its source. No block is drawn yet, so no figure comes from an extracted layout. Rows that are not met or not built are listed in `signoff/pending`, which CI prints.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| Lowest band, worst temperature | ≤ 600 MHz | 248.4 (ss), 341.7 (tt), 491.7 (ff) MHz | `signoff run signoff/gantrim.toml`, bench `dco`, each corner | schematic with estimated wire loads |
| Highest band, worst temperature | ≥ 800 MHz | 882.5 (ss), 1217 (tt), 1657 (ff) MHz | same | schematic with estimated wire loads |
| Adjacent band overlap | ≥ 25% | 79.81 (ss), 82.34 (tt), 83.69 (ff) % | same | schematic with estimated wire loads |
| Largest fine step, bands in use | ≤ 250 kHz | 158.8 (ss), 189.8 (tt), 207.2 (ff) kHz | same | schematic with estimated wire loads |
| Fine headroom over drift | ≥ 1.2 | 2.43 (ss), 5.638 (tt), 6.436 (ff) | same | schematic with estimated wire loads |
| Lock at tt (lock_typical) | 1 | 1 (settling run 1, lock after 39 cycles from code 15; transistor cycles step -4 codes, correction -8 LSB) | same, bench `loop` at tt | settling run: behavioural ring and divider fitted at the corner, TDC and gates on transistors; cycles: schematic with estimated wire loads |
| Lock at every corner (lock_corners) | 1 | 1 (ss), 1 (tt), 1 (ff); settling run 1 at each; step -4 codes at each, correction -9 (ss), -8 (tt), -8 (ff) LSB | same, bench `loop` | as above |
| Reference spur | ≤ -35 dBc | -60.96 (ss), -65.67 (tt), -62.80 (ff) dBc | same, bench `loop`, four transistor cycles before the step | schematic with estimated wire loads |
| Power at 800 MHz | ≤ 24 mW at tt | 4.96 mW at tt, of which 0.0031 mW in the boundary gates; 4.12 (ss), 6.02 (ff) mW | same | schematic with estimated wire loads |
| Loop bench CPU time | plan 15 min a corner | 42 (ss), 46 (tt), 51 (ff) min | same, with the other benches running beside it on 8 cores | |
| Logic bench failures | 0 | 0 of 21 cases | bench `logic` (`make logic`) | logic around a plant model |
| Unknown outputs after reset | 0 | 0 | bench `reset` (`make reset`) | Icarus, zero delay |
| Setup and hold slack, slow and fast | ≥ 0 ns | 1.148 and 0.196 ns | bench `flow` (`make flow`) | stock OpenROAD flow, routed |
| Route violations | 0 | 0 | same | stock OpenROAD flow, routed |

The closed loop is judged in the specification's two-run form, because the whole transistor loop costs 2 to 4 CPU-seconds a simulated ns. The settling run places the transistor TDC and every boundary kit gate, with the logic in d_cosim, around a behavioural ring and divider fitted to the DCO and divider measurements that the same bench makes at its corner. It starts 7 TDC codes late and runs until 20 reference cycles after lock, and gives `locked` with the conditions of section 2. Ten reference cycles on transistors alone then start in lock, take a 4 tau step of the reference after the fourth cycle, and must show a code change of 4 within one code and a fine-code correction of the right sign. The spur and the power are taken over the four cycles before that step. The model rows (temperature ramp, jitter, bandwidth and peaking), the duty-cycle rows, the model's agreement with the transistors and the carry bench are not built yet.

## 2 Use

`make` builds everything from source: the xschem netlists of the leaf cells, the Verilator library of the logic for ngspice's d_cosim, and the logic benches. `make test` is CI: it runs the unit tests and then `signoff run signoff/gantrim.toml`. `make loop` runs the full transistor warm start at tt, 7 codes from lock, until 20 reference cycles after the lock flag, and writes `doc/plots/lock_tt.png` (TDC code and fine code against time). `make steps` runs three DCO decks at tt outside CI: a band change and a fine-code change, with the frequency at set times after each, and the fine carry at bit 6 and back, with the phase that the ring loses at each change (failure note 5.9). `make comparator_corners` and `make dca_corners` run the comparator and DCA benches at tt_1v80_27c, ss_1v71_125c and ff_1v89_m40c, two at a time, and print a table of their figures. `make bias_startup` ramps the supply in 100 ns and runs the bias and the ring on transistors at the same three corners. Before the DCO's bias filters were added the ring was within 0.01% of its settled frequency 200 ns after the ramp at each of them (at ss its first edge came 110 ns after the ramp). The filters settle with 3.4 us, and the sequencer now waits 2048 reference cycles (41 us) before the band search's first count; no transistor run covers that settling.

The loop bench reads a loop as locked only if its first code is the planned one within one code, the lock flag rises and stays, no loss-of-lock flag appears, every code from the lock flag on is within 2 of code 8, at least 20 cycles follow the flag, and the output over those cycles is within 0.05% of 800 MHz.

The last `make loop`, run in a fresh clone of commit b258fea with the kit's start-up file, locked at tt by the conditions above: it started at code 15, the lock flag rose 61 loop cycles later, and the 20 cycles after it ran at 799.979 MHz with codes 7 to 9. The spur over those cycles was -64.8 dBc and the power 4.97 mW. It took 8833 CPU-seconds (2 h 30 min of wall time, with a whole CI run and other benches beside it). Codes sat at 5 for 15 cycles and at 7 for 36 more while the fine code moved by one LSB every few cycles, so the transistor loop locks later than the settling run (39 cycles). `doc/plots/lock_tt.png` is its plot (TDC code and fine code against time, schematic with estimated wire loads). Later commits changed the logic's register block and duty loop, the co-simulation harness, the comparator and DCA cells and the loop bench's TDC fit, and `make loop` has not been run again since them; the loop bench's two runs at every corner in the last whole CI run include those changes.

The project needs these tools on the PATH: ngspice 45 with XSPICE and d_cosim, xschem, Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line that `signoff` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off. The last whole CI run (`.ci/run` in a fresh clone of commit a07f742 with an empty HOME, on 8 cores) took 3544 s (59 minutes) and ended SIGNOFF OPEN, with lock_typical and lock_corners met and every failing row on the pending list. The commits after it change documents and pending reasons, and move the edge checks of the spur and phase-lost measurements into one function; the unit tests were run on that change, the whole CI run was not. Python packages are listed in `requirements.txt`.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics, the sources of the leaf cells |
| `netlist/` | SPICE above the leaf cells, with the kit gates at every digital boundary |
| `rtl/` | loop logic in SystemVerilog, `clkgen_ctrl` at the top |
| `tb/` | logic bench around a plant model, and the reset test |
| `benches/` | ngspice decks, the behavioural blocks of the settling run in `behav/`, and the command benches `dco.py` and `loop.py` |
| `flow/` | the logic's stock OpenROAD flow |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests, planted faults and test cases |
