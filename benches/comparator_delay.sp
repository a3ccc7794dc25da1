Phacal comparator decision time and energy

* supplies
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
ibias ibias 0 0.25u

* clock and enable through kit buffers
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clk_src clk_buf 1k
xclk clk_buf 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 124.5n 0 125.5n {vdd})
ren en_src en_buf 1k
xen en_buf 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

* The tail is on for the low half of each cycle, as the controller drives preamp_en: it
* rises with each falling edge of CLK and falls with the rising edge that starts the
* decision, so the latch decides while the preamplifier turns off.
vtail tail_src 0 pulse(0 {vdd} 125n 1n 1n 61.5n 125n)
rtail tail_src tail_buf 1k
xtail tail_buf 0 0 vdig vdig tail_en sky130_fd_sc_hd__buf_2

* The decisions' common modes scale with VREF and are written for VREF = 1.2 V.
* inputs: decision j is taken at the clock edge 62.5 ns + j*125 ns and its input settles from j*125 ns
* decisions 1 and 2 at 50 mV, 3 to 12 at 1 mV alternating, then 1 and 2 again at 1 mV
.param d1=0.025 d2=-0.025 s=0.0005
vinp inp_src 0 pwl(0 {vref/1.2*0.59+d1} 250n {vref/1.2*0.59+d1} 251n {vref/1.2*0.34+d2} 375n {vref/1.2*0.34+d2} 376n {vref/1.2*0.20+s}
+ 500n {vref/1.2*0.20+s} 501n {vref/1.2*0.12-s} 625n {vref/1.2*0.12-s} 626n {vref/1.2*0.075+s} 750n {vref/1.2*0.075+s} 751n {vref/1.2*0.05-s}
+ 875n {vref/1.2*0.05-s} 876n {vref/1.2*0.04+s} 1000n {vref/1.2*0.04+s} 1001n {vref/1.2*0.03-s} 1125n {vref/1.2*0.03-s} 1126n {vref/1.2*0.02+s}
+ 1250n {vref/1.2*0.02+s} 1251n {vref/1.2*0.02-s} 1375n {vref/1.2*0.02-s} 1376n {vref/1.2*0.02+s} 1500n {vref/1.2*0.02+s} 1501n {vref/1.2*0.02-s}
+ 1625n {vref/1.2*0.02-s} 1626n {vref/1.2*0.59+s} 1750n {vref/1.2*0.59+s} 1751n {vref/1.2*0.34-s})
vinn inn_src 0 pwl(0 {vref/1.2*0.59-d1} 250n {vref/1.2*0.59-d1} 251n {vref/1.2*0.34-d2} 375n {vref/1.2*0.34-d2} 376n {vref/1.2*0.20-s}
+ 500n {vref/1.2*0.20-s} 501n {vref/1.2*0.12+s} 625n {vref/1.2*0.12+s} 626n {vref/1.2*0.075-s} 750n {vref/1.2*0.075-s} 751n {vref/1.2*0.05+s}
+ 875n {vref/1.2*0.05+s} 876n {vref/1.2*0.04-s} 1000n {vref/1.2*0.04-s} 1001n {vref/1.2*0.03+s} 1125n {vref/1.2*0.03+s} 1126n {vref/1.2*0.02-s}
+ 1250n {vref/1.2*0.02-s} 1251n {vref/1.2*0.02+s} 1375n {vref/1.2*0.02+s} 1376n {vref/1.2*0.02-s} 1500n {vref/1.2*0.02-s} 1501n {vref/1.2*0.02+s}
+ 1625n {vref/1.2*0.02+s} 1626n {vref/1.2*0.59-s} 1750n {vref/1.2*0.59-s} 1751n {vref/1.2*0.34+s})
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
save v(vdda) v(clk) v(outp) v(outn) v(xdut.arm_p) v(xdut.arm_n) i(vdd)
tran 0.1n 1.9u
let supply = v(vdda)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* decision time at 1 mV, decisions 3 to 12
let worst = 0
let failures = 0
let j = 3
while j <= 12
  let tedge = 62.5e-9 + 125e-9*j
  let tfrom = tedge - 5e-9
  let tclk = -1
  let tp = -1
  let tn = -1
  meas tran tclk when v(clk)=$&half rise=1 td=$&tfrom
  meas tran tp when v(outp)=$&half cross=1 td=$&tfrom
  meas tran tn when v(outn)=$&half cross=1 td=$&tfrom
  if tclk < tfrom
    let failures = failures + 1
  end
  if tp < tfrom
    let failures = failures + 1
  end
  if tn < tfrom
    let failures = failures + 1
  end
  let delay = tp - tclk
  if tn > tp
    let delay = tn - tclk
  end
  if delay > worst
    let worst = delay
  end
  let j = j + 1
end
* A decision missing within the run reads as 1 us, so the row fails.
if failures > 0
  let worst = 1e-6
end
let decision_ns = worst*1e9

* energy of one decision, decision 6
let t6 = 62.5e-9 + 125e-9*6
let t7 = t6 + 125e-9
meas tran charge integ i(vdd) from=$&t6 to=$&t7
let energy_fj = -charge*supply*1e15

* static supply current with the tail on and the latch in reset, before decision 6
let quiet_from = t6 - 30e-9
let quiet_to = t6 - 5e-9
meas tran quiet avg i(vdd) from=$&quiet_from to=$&quiet_to
let static_ua = -quiet*1e6

* decisions 1 and 2 at 50 mV, recovery at decision 3, and a valid level at 1 mV
let checks = 0
let tlate = 62.5e-9 + 125e-9*1 + 60e-9
meas tran p1 find v(outp) at=$&tlate
meas tran n1 find v(outn) at=$&tlate
if p1 < high | n1 > low
  let checks = checks + 1
end
let tlate = 62.5e-9 + 125e-9*2 + 60e-9
meas tran p2 find v(outp) at=$&tlate
meas tran n2 find v(outn) at=$&tlate
if n2 < high | p2 > low
  let checks = checks + 1
end
let tlate = 62.5e-9 + 125e-9*3 + 60e-9
meas tran p3 find v(outp) at=$&tlate
meas tran n3 find v(outn) at=$&tlate
if p3 < high | n3 > low
  let checks = checks + 1
end
let tlate = 62.5e-9 + 125e-9*13 + 60e-9
meas tran a13 find v(xdut.arm_p) at=$&tlate
meas tran b13 find v(xdut.arm_n) at=$&tlate
if abs(a13 - b13) < 0.8*supply
  let checks = checks + 1
end
let tlate = 62.5e-9 + 125e-9*14 + 60e-9
meas tran a14 find v(xdut.arm_p) at=$&tlate
meas tran b14 find v(xdut.arm_n) at=$&tlate
if abs(a14 - b14) < 0.8*supply
  let checks = checks + 1
end

echo "decision_ns = $&decision_ns"
echo "energy_fj = $&energy_fj"
echo "static_ua = $&static_ua"
echo "d12_check_failures = $&checks"
echo "missing_crossings = $&failures"
.endc
.end
