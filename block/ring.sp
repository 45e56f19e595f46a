WCHB ring of the routed demonstration block, cycles after release
* The token returns to stage 1 once a cycle, so every rise of ring_t
* through VDD/2 after SET_B is released is counted. The cycle time is the
* mean period from the second rise to the last, which leaves out the start.
* The energy is the charge drawn from the block's VDD over those whole
* cycles times VDD: the ring, with its wiring, the idle AND gates and the
* leakage of the whole block. RESET_B, SET_B, run and the AND inputs are
* driven from their own sources and are not counted.
.param vdd=1.2
.include "$ROOT/build/block/harc_demo.spice"

Vdd vdd 0 {vdd}
Vreset reset_b 0 pwl(0 0 1n 0 1.05n {vdd})
Vset set_b 0 pwl(0 0 2n 0 2.05n {vdd})
Vrun run 0 {vdd}
Vat a_t 0 0
Vaf a_f 0 0
Vbt b_t 0 0
Vbf b_f 0 0

xblock reset_b set_b run ring_t ring_f a_t a_f b_t b_f dims_q_t dims_q_f dimxs_q_t dimxs_q_f ack_n vdd 0 harc_demo

.tran 2p 16n 0 2p

.control
run

* rises of ring_t after SET_B is released, interpolated to VDD/2
let half = v(vdd)[0] / 2
let released = 2.05n
let points = length(time)
let crossings = vector(200)
let cycles = 0
let index = 1
while index lt points
  if time[index] gt released
    if v(ring_t)[index - 1] lt half
      if v(ring_t)[index] ge half
        let before = v(ring_t)[index - 1]
        let after = v(ring_t)[index]
        let crossings[cycles] = time[index - 1] + (half - before) * (time[index] - time[index - 1]) / (after - before)
        let cycles = cycles + 1
      end
    end
  end
  let index = index + 1
end
print cycles

* whole cycles from the second rise to the last
if cycles ge 3
  let first = crossings[1]
  let last = crossings[cycles - 1]
  let whole = cycles - 2
  meas tran supply_charge integ i(Vdd) from=$&first to=$&last
  let cycle_ns = (last - first) / whole * 1e9
  let energy_fj = -supply_charge * v(vdd)[0] / whole * 1e15
  print cycle_ns energy_fj
end
.endc
.end
