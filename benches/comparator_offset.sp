Phacal comparator input offset by bisection

* supplies
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
ibias ibias 0 0.25u

* one decision at 62.5 ns with the enable on from the start
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clk_src clk_buf 1k
xclk clk_buf 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
ren vdig en_buf 1k
xen en_buf 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

* The tail starts off and is on for the low half-cycle before the decision, as the
* controller drives preamp_en, so every step starts the preamplifier from cold.
vtail tail_src 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rtail tail_src tail_buf 1k
xtail tail_buf 0 0 vdig vdig tail_en sky130_fd_sc_hd__buf_2

* inputs at common mode cm with differential vid
* The decisions' common modes scale with VREF, and cm is given for VREF = 1.2 V.
.param cm=0.2 vid=0
vinp inp_src 0 {cm*vref/1.2+vid/2}
vinn inn_src 0 {cm*vref/1.2-vid/2}
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 4.8p
cinn inn 0 4.8p

xdut inp inn clk en tail_en ibias outp outn vdda 0 comparator

* next stage
xloadp outp 0 0 vdig vdig loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vdig vdig loadn sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdda) v(outp) v(outn)

* The trip point is bisected from +-30 mV in 11 steps (resolution 30 uV).
* A run whose latch ends with both outputs on one side counts as a failure.
set invalid = 0
foreach cm 0.20 0.02
  set lo = -0.03
  set hi = 0.03
  let step = 0
  set step = 0
  while $step < 11
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam cm = $cm
    alterparam vid = $mid
    reset
    tran 0.5n 125n
    let last = length(v(outp)) - 1
    let supply = v(vdda)[0]
    let p = v(outp)[last]
    let n = v(outn)[last]
    if abs(p - n) < 0.8*supply
      set invalid = 1
    end
    if p > n
      set hi = "$mid"
    else
      set lo = "$mid"
    end
    destroy all
    let step = $step + 1
    set step = "$&step"
  end
  let trip = ($lo + $hi)/2*1000
  set trip_$cm = "$&trip"
end

let offset_d3_mv = $trip_0.20
let offset_d12_mv = $trip_0.02
echo "offset_d3_mv = $&offset_d3_mv"
echo "offset_d12_mv = $&offset_d12_mv"

* trip points for the post script, which reduces them to offset_mv
echo "0.20 $&offset_d3_mv" > offset_trips.txt
echo "0.02 $&offset_d12_mv" >> offset_trips.txt
if $invalid > 0
  echo "invalid" >> offset_trips.txt
end
.endc
.end
