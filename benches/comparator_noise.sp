Phacal comparator input noise, an estimate from .noise

* The figure is an estimate from .noise, because ngspice has no periodic noise analysis.
* The latch samples the preamplifier output at the clock edge, within a time much shorter
* than the preamplifier's time constant, so it sees the output noise over the whole band.
* The output noise of the preamplifier (latch in reset as its load) is integrated from
* 1 kHz to 10 GHz and divided by the low-frequency gain.

* supplies
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
ibias ibias 0 0.25u

* The operating point is the end of the low half-cycle just before a decision: clock low,
* so the latch is in reset, enable on, and the tail on as preamp_en holds it then.
rclk 0 clk_buf 1k
xclk clk_buf 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
ren vdig en_buf 1k
xen en_buf 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
rtail vdig tail_buf 1k
xtail tail_buf 0 0 vdig vdig tail_en sky130_fd_sc_hd__buf_2

* Source resistors are noiseless, so the figure is the comparator's own.
* The decisions' common modes scale with VREF, and cm is given for VREF = 1.2 V.
.param cm=0.2
vinp inp_src 0 dc {cm*vref/1.2} ac 1
vinn inn_src 0 dc {cm*vref/1.2}
rinp inp_src inp 1k noisy=0
rinn inn_src inn 1k noisy=0
cinp inp 0 4.8p
cinn inn 0 4.8p

xdut inp inn clk en tail_en ibias outp outn vdda 0 comparator

* next stage
xloadp outp 0 0 vdig vdig loadp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vdig vdig loadn sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set worst = 0

foreach cm 0.20 0.02
  alterparam cm = $cm
  reset
  noise v(xdut.pre_p, xdut.pre_n) vinp dec 20 1k 10g
  setplot previous
  let gain = onoise_spectrum[0]/inoise_spectrum[0]
  set gain = "$&gain"
  setplot next
  let referred = onoise_total/$gain*1000
  set noise_$cm = "$&referred"
  let larger = max($worst, referred)
  set worst = "$&larger"
  destroy all
end

let noise_d3_mv_rms = $noise_0.20
let noise_d12_mv_rms = $noise_0.02
let noise_mv_rms = $worst
echo "noise_d3_mv_rms = $&noise_d3_mv_rms"
echo "noise_d12_mv_rms = $&noise_d12_mv_rms"
echo "noise_mv_rms = $&noise_mv_rms"
.endc
.end
