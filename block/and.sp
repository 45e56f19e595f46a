AND in DIMS and DIMxS on the routed demonstration block, four-phase environment
* The environment is digital. Its request follows ack_n, so data goes on
* a and b only while ack_n = 1 and both return to the spacer once ack_n
* falls. A ripple counter clocked by the fall of ack_n steps the pairs
* 00 01 10 11 (a is the upper bit), and its third bit stops the request
* after the fourth handshake. The counter is slower than the request, so
* the next pair reaches the rails only while the request is low. RESET_B
* and SET_B stay low, so the ring holds its reset state throughout.
.param vdd=1.2
.include "$ROOT/build/block/harc_demo.spice"

Vdd vdd 0 {vdd}
Vreset reset_b 0 0
Vset set_b 0 0
Vrun run 0 {vdd}
Vstart start 0 pwl(0 0 1n 0 1.05n {vdd})

xblock reset_b set_b run ring_t ring_f a_t a_f b_t b_f dims_q_t dims_q_f dimxs_q_t dimxs_q_f ack_n vdd 0 harc_demo

* environment
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model gate d_and(rise_delay=20p fall_delay=20p)
.model flip d_inverter(rise_delay=10p fall_delay=10p)
.model count d_tff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p ic=0)
.model high d_pullup
.model low d_pulldown

aone one high
azero zero low
asense [ack_n start] [ack started] sense
anack ack nack flip
abit0 one nack zero zero bit0 bit0_n count
abit1 one bit0_n zero zero bit1 bit1_n count
astop one bit1_n zero zero stop stop_n count
arequest [ack started stop_n] request gate
aat [request bit1] next_a_t gate
aaf [request ~bit1] next_a_f gate
abt [request bit0] next_b_t gate
abf [request ~bit0] next_b_f gate
adrive [next_a_t next_a_f next_b_t next_b_f] [a_t a_f b_t b_f] drive

.tran 2p 10n 0 2p

.control
run

* handshakes after the start, sampled where ack_n crosses VDD/2: the
* outputs hold data at its fall and spacers at its rise, and the
* environment has not yet answered either edge
let half = v(vdd)[0] / 2
let points = length(time)
let falls = vector(16)
let rises = vector(16)
let fall_count = 0
let rise_count = 0
let index = 1
while index lt points
  if time[index] gt 1.05n
    if v(ack_n)[index - 1] ge half
      if v(ack_n)[index] lt half
        if fall_count lt 16
          let falls[fall_count] = index
        end
        let fall_count = fall_count + 1
      end
    end
    if v(ack_n)[index - 1] lt half
      if v(ack_n)[index] ge half
        if rise_count lt 16
          let rises[rise_count] = index
        end
        let rise_count = rise_count + 1
      end
    end
  end
  let index = index + 1
end
let handshakes = rise_count
if fall_count lt rise_count
  let handshakes = fall_count
end

* each of the first four handshakes must carry pair 00, 01, 10, 11 in turn
let dims_pairs = 0
let dimxs_pairs = 0
let pair = 0
while pair lt 4
  if pair lt handshakes
    let data_point = falls[pair]
    let spacer_point = rises[pair]
    let a = floor(pair / 2)
    let b = pair - 2 * a
    let expected = a * b
    let a_true = (v(a_t)[data_point] gt half) * (v(a_f)[data_point] lt half)
    let a_false = (v(a_t)[data_point] lt half) * (v(a_f)[data_point] gt half)
    let b_true = (v(b_t)[data_point] gt half) * (v(b_f)[data_point] lt half)
    let b_false = (v(b_t)[data_point] lt half) * (v(b_f)[data_point] gt half)
    let applied = (a_true * a + a_false * (1 - a)) * (b_true * b + b_false * (1 - b))

    * return to zero: true 10, false 01, spacer 00
    let dims_true = (v(dims_q_t)[data_point] gt half) * (v(dims_q_f)[data_point] lt half)
    let dims_false = (v(dims_q_t)[data_point] lt half) * (v(dims_q_f)[data_point] gt half)
    let dims_spacer = (v(dims_q_t)[spacer_point] lt half) * (v(dims_q_f)[spacer_point] lt half)
    let dims_right = dims_true * expected + dims_false * (1 - expected)
    let dims_pairs = dims_pairs + applied * dims_right * dims_spacer

    * return to one: true 01, false 10, spacer 11
    let dimxs_true = (v(dimxs_q_t)[data_point] lt half) * (v(dimxs_q_f)[data_point] gt half)
    let dimxs_false = (v(dimxs_q_t)[data_point] gt half) * (v(dimxs_q_f)[data_point] lt half)
    let dimxs_spacer = (v(dimxs_q_t)[spacer_point] gt half) * (v(dimxs_q_f)[spacer_point] gt half)
    let dimxs_right = dimxs_true * expected + dimxs_false * (1 - expected)
    let dimxs_pairs = dimxs_pairs + applied * dimxs_right * dimxs_spacer
  end
  let pair = pair + 1
end
print handshakes dims_pairs dimxs_pairs

* end of the fourth handshake, against the 10 ns window
if handshakes ge 4
  let done_ns = time[rises[3]] * 1e9
  print done_ns
end
.endc
.end
