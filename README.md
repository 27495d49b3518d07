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

The table below gives the figures measured so far against the specification's limits. Each names the run that made it and its source. No block is drawn yet, so no figure comes from an extracted layout. Rows that are not met or not built are listed in `signoff/pending`, which CI prints.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| Lowest band, worst corner | ≤ 600 MHz | 249.2 (ss), 342.9 (tt), 493.6 (ff) MHz | `signoff sim signoff/gantrim.toml dco`, each corner | schematic with estimated wire loads |
| Highest band, worst corner | ≥ 800 MHz | 889.1 (ss), 1236 (tt), 1688 (ff) MHz | same | schematic with estimated wire loads |
| Adjacent band overlap | ≥ 25% | 79.8 (ss), 82.9 (tt), 84.4 (ff) % | same | schematic with estimated wire loads |
| Largest fine step, bands in use | ≤ 250 kHz | 159.5 (ss), 182 (tt), 208.1 (ff) kHz | same | schematic with estimated wire loads |
| Fine headroom over drift | ≥ 1.2 | 2.47 (ss), 6.37 (tt), 7.12 (ff) | same | schematic with estimated wire loads |
| Transistor loop lock at tt | locked | not shown: the run reaches the bench's 80-minute limit before lock plus 20 cycles | loop bench at tt_1v80_27c in CI | schematic with estimated wire loads |
| Transistor loop lock at ff | locked | locked, 38 reference cycles from a 7 tau start | loop bench at ff_1v89_m40c in CI | schematic with estimated wire loads |
| Reference spur | ≤ -35 dBc | -59.2 dBc at ff (tt and ss not reached) | loop bench at ff_1v89_m40c in CI | schematic with estimated wire loads |
| Power at 800 MHz | ≤ 24 mW at tt | 5.87 mW at ff (tt not reached) | loop bench at ff_1v89_m40c in CI | schematic with estimated wire loads |
| Logic bench failures | 0 | 0 of 9 cases | `make logic` | logic around a plant model |
| Unknown outputs after reset | 0 | 0 | `make reset` | Icarus, zero delay |
| Setup and hold slack, slow and fast | ≥ 0 ns | +1.332 and +0.208 ns | `make flow` | stock OpenROAD flow, routed |
| Route violations | 0 | 0 | `make flow` | stock OpenROAD flow, routed |

The model rows (temperature ramp, jitter, bandwidth and peaking), the duty-cycle rows and the model's agreement with the transistors are not built yet.

## 2 Use

`make` builds everything from source: the xschem netlists of the leaf cells, the Verilator library of the logic for ngspice's d_cosim, and the logic benches. `make loop` runs the closed transistor loop at tt and writes `doc/plots/lock_tt.png` (not committed yet, because no run with the present cells has ended in lock at tt). `make test` is CI: it runs the unit tests and then `signoff run signoff/gantrim.toml`.

The project needs these tools on the PATH: ngspice 45 with XSPICE and d_cosim, xschem, Verilator 5, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line that `signoff` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the design is not signed off. The one whole CI run made on this design (a fresh clone with an empty HOME, 84 minutes) ended SIGNOFF FAIL, because the tt loop run reached its time limit while `lock_typical` and `power` were not yet on the pending list. They are listed now, so the expected last line is SIGNOFF OPEN. That has not been shown by a second run. Python packages are listed in `requirements.txt`.

## 3 Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics, each written by its generator in `cells/gen/` |
| `netlist/` | SPICE above the leaf cells, with the kit gates at every digital boundary |
| `rtl/` | loop logic in SystemVerilog, `clkgen_ctrl` at the top |
| `tb/` | logic bench around a plant model, and the reset test |
| `benches/` | ngspice decks and the command benches `dco.py` and `loop.py` |
| `flow/` | the logic's stock OpenROAD flow |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review, design failures and plots |
| `tests/` | unit tests, planted faults and test cases |
