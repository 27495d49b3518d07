TDC testbench
* ----------------------------------------------------------------------------
* tdc_tb.spice  TDC thresholds, tap delay and power
* ----------------------------------------------------------------------------

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsupply = 1.80
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/tdc.spice

* ref edge time
.param start = 0.3n
.csparam vsupply = vsupply
.csparam start = start

* supplies
Vdut   vdd_dut  0  {vsupply}
Vbench vdd      0  {vsupply}

* ref and div
Vref  ref_src  0  PULSE(0 {vsupply} {start} 60p 60p 9.94n 20n)
Rref  ref_src  ref_in  50
Xref  ref_in   0 0 vdd vdd  ref  sky130_fd_sc_hd__buf_2
Vdiv  div_src  0  PULSE(0 {vsupply} {start} 60p 60p 9.94n 20n)
Rdiv  div_src  div_in  50
Xdiv  div_in   0 0 vdd vdd  div  sky130_fd_sc_hd__buf_2

* device under test
Xdut vdd_dut 0 ref div
+    q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0  tdc

* logic boundary
Xload15  q_15  0 0 vdd vdd  load_15  sky130_fd_sc_hd__buf_1
Xload14  q_14  0 0 vdd vdd  load_14  sky130_fd_sc_hd__buf_1
Xload13  q_13  0 0 vdd vdd  load_13  sky130_fd_sc_hd__buf_1
Xload12  q_12  0 0 vdd vdd  load_12  sky130_fd_sc_hd__buf_1
Xload11  q_11  0 0 vdd vdd  load_11  sky130_fd_sc_hd__buf_1
Xload10  q_10  0 0 vdd vdd  load_10  sky130_fd_sc_hd__buf_1
Xload9   q_9   0 0 vdd vdd  load_9   sky130_fd_sc_hd__buf_1
Xload8   q_8   0 0 vdd vdd  load_8   sky130_fd_sc_hd__buf_1
Xload7   q_7   0 0 vdd vdd  load_7   sky130_fd_sc_hd__buf_1
Xload6   q_6   0 0 vdd vdd  load_6   sky130_fd_sc_hd__buf_1
Xload5   q_5   0 0 vdd vdd  load_5   sky130_fd_sc_hd__buf_1
Xload4   q_4   0 0 vdd vdd  load_4   sky130_fd_sc_hd__buf_1
Xload3   q_3   0 0 vdd vdd  load_3   sky130_fd_sc_hd__buf_1
Xload2   q_2   0 0 vdd vdd  load_2   sky130_fd_sc_hd__buf_1
Xload1   q_1   0 0 vdd vdd  load_1   sky130_fd_sc_hd__buf_1
Xload0   q_0   0 0 vdd vdd  load_0   sky130_fd_sc_hd__buf_1

* previous samples
* Every flip-flop starts from a sampled 0. Left alone, the operating point
* picks an arbitrary state in each latch.
.ic v(q_0)=0 v(q_2)=0 v(q_4)=0 v(q_6)=0
+        v(q_8)=0 v(q_10)=0 v(q_12)=0 v(q_14)=0
+        v(xdut.sample_1)={vsupply} v(xdut.sample_3)={vsupply} v(xdut.sample_5)={vsupply} v(xdut.sample_7)={vsupply}
+        v(xdut.sample_9)={vsupply} v(xdut.sample_11)={vsupply} v(xdut.sample_13)={vsupply} v(xdut.sample_15)={vsupply}

.options klu

.control
set num_threads=1
let half = vsupply / 2

* ============================================================================
* threshold sweep
* ============================================================================

* A coarse sweep brackets every threshold, then each bracket is halved three
* times on its own bit. One short transient is run for each div delay, and the
* bits are read at its end. Delays are set at the div source and reported
* between the ref and div ports.
let coarse_step = 20e-12
let lead        = -160e-12
let coarse_max  = 80
let levels      = 3
let runs_max    = coarse_max + 16 * levels
let low         = vector(16) * 0
let high        = vector(16) * 0
let found       = vector(16) * 0
let refined     = vector(16) * 0
let bits        = vector(16) * 0
let port_shift  = 0
let phase       = 0
let bit         = 0
let level       = 0
let run         = 0
let bubbles     = 0
let unsettled   = 0
let source_offset = 0

save ref div q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0
while run < runs_max
  if phase < 0.5
    let source_offset = lead + run * coarse_step
  else
    let source_offset = (low[bit] + high[bit]) / 2
  end
  let div_time  = start + source_offset
  let stop_time = div_time + 0.8e-9
  alter @vdiv[pulse] = [ 0 $&vsupply $&div_time 60p 60p 9.94n 20n ]
  tran 5p $&stop_time 0 10p

  let ref_edge = -1
  let div_edge = -1
  meas tran ref_edge when v(ref)=$&half rise=1
  meas tran div_edge when v(div)=$&half rise=1
  if ref_edge < 0 or div_edge < 0
    echo "error: ref or div edge missing in run $&run"
    quit 1
  end
  let port_shift = div_edge - ref_edge - source_offset

  let last = length(time) - 1
  let bits[0]  = v(q_0)[last]  > half
  let bits[1]  = v(q_1)[last]  > half
  let bits[2]  = v(q_2)[last]  > half
  let bits[3]  = v(q_3)[last]  > half
  let bits[4]  = v(q_4)[last]  > half
  let bits[5]  = v(q_5)[last]  > half
  let bits[6]  = v(q_6)[last]  > half
  let bits[7]  = v(q_7)[last]  > half
  let bits[8]  = v(q_8)[last]  > half
  let bits[9]  = v(q_9)[last]  > half
  let bits[10] = v(q_10)[last] > half
  let bits[11] = v(q_11)[last] > half
  let bits[12] = v(q_12)[last] > half
  let bits[13] = v(q_13)[last] > half
  let bits[14] = v(q_14)[last] > half
  let bits[15] = v(q_15)[last] > half
  let unsettled = unsettled + (abs(v(q_0)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_1)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_2)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_3)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_4)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_5)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_6)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_7)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_8)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_9)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_10)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_11)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_12)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_13)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_14)[last] - half) < 0.3 * vsupply)
  let unsettled = unsettled + (abs(v(q_15)[last] - half) < 0.3 * vsupply)

  * coarse brackets
  if phase < 0.5
    let k = 0
    while k < 16
      if found[k] < 0.5 and bits[k] > 0.5
        let found[k] = 1
        let high[k]  = source_offset
        let low[k]   = source_offset - coarse_step
        if run < 0.5
          let found[k] = 2
        end
      end
      if found[k] > 0.5 and bits[k] < 0.5
        let bubbles = bubbles + 1
      end
      let k = k + 1
    end
    if mean(found > 0.5) > 0.99
      let phase = 1
    end

  * bisection on one bit
  else
    if bits[bit] > 0.5
      let high[bit] = source_offset
    else
      let low[bit] = source_offset
    end
    let level = level + 1
    if level > levels - 0.5
      let refined[bit] = 1
      let level = 0
      let bit = bit + 1
    end
  end

  let run = run + 1
  destroy all
  if bit > 15.5
    break
  end
end

* ============================================================================
* tap delay and power near lock
* ============================================================================

* div is placed midway between thresholds 7 and 8 (code 8), and the chain and
* supply are read over the second reference cycle. Keep the 10 ps step limit
* here too, because a looser step moved tau by 2 ps.
delete all
let lock_offset = 8.5 * 30e-12
if refined[7] > 0.5 and refined[8] > 0.5
  let lock_offset = (low[7] + high[7] + low[8] + high[8]) / 4
end
let div_time = start + lock_offset
alter @vdiv[pulse] = [ 0 $&vsupply $&div_time 60p 60p 9.94n 20n ]
tran 10p 40.2n 0 10p

let cycle     = start + 20e-9 - 0.2e-9
let cycle_end = cycle + 20e-9
let tap_first = -1
let tap_last  = -1
let supply    = 1
meas tran tap_first when v(xdut.tap_1)=$&half  rise=1 td=$&cycle
meas tran tap_last  when v(xdut.tap_16)=$&half fall=1 td=$&cycle
meas tran supply avg i(vdut) from=$&cycle to=$&cycle_end

* ============================================================================
* figures
* ============================================================================

if tap_first > 0 and tap_last > tap_first
  let tau_ps = (tap_last - tap_first) / 15 * 1e12
  echo "tau_ps = $&tau_ps"
end

let threshold = ((low + high) / 2 + port_shift) * 1e12
let k = 0
while k < 16
  if refined[k] > 0.5 and found[k] < 1.5
    let value = threshold[k]
    echo "threshold_{$&k}_ps = $&value"
  end
  let k = k + 1
end

if refined[0] > 0.5 and found[0] < 1.5 and tap_first > 0 and tap_last > tap_first
  let offset_ps = threshold[0] - tau_ps
  echo "offset_ps = $&offset_ps"
end
if refined[0] > 0.5 and refined[15] > 0.5 and found[0] < 1.5
  let range_ps = threshold[15] - threshold[0]
  echo "range_ps = $&range_ps"
end
if supply < 0
  let power_uw = -supply * vsupply * 1e6
  echo "power_uw = $&power_uw"
end
echo "runs = $&run"
echo "bubbles = $&bubbles"
echo "unsettled = $&unsettled"
.endc

.end
