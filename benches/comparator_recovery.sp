Phacal comparator recovery from a large residue

* supplies
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
ibias ibias 0 0.25u

* clock, enable and tail as in comparator_delay
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 61.5n 125n)
rclk clk_src clk_buf 1k
xclk clk_buf 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 124.5n 0 125.5n {vdd})
ren en_src en_buf 1k
xen en_buf 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
vtail tail_src 0 pulse(0 {vdd} 125n 1n 1n 61.5n 125n)
rtail tail_src tail_buf 1k
xtail tail_buf 0 0 vdig vdig tail_en sky130_fd_sc_hd__buf_2

* Decision k-1 takes a large residue and decision k then R(k) + 1 LSB of the other sign,
* for k = 2, 3, 4 at their common modes, which scale with VREF and are written for 1.2 V.
* A wrong decision k there is a wrong code, because the steps below k cannot undo it.
* Nominal weights and R(k) at 3 sigma come from make dac-check (LSB = 2.344 mV):
* w1..w4 = 219.34, 122.18, 67.34, 37.52 LSB, R2..R4 = 29.89, 17.45, 9.81 LSB.
* q: decision k at R(k) + 1 LSB
* t: decision k-1 at -(w(k-1) - R(k) - 1), the residue that step k-1 brings to q
* m: decision k-1 at the whole range still ahead of it, sum of w(k-1) to w12
.param q2=0.0724 q3=0.0432 q4=0.0253
.param t1=-0.4417 t2=-0.2431 t3=-0.1325
.param m1=-1.1568 m2=-0.6427 m3=-0.3563
.param c1=0.59 c2=0.34 c3=0.20 c4=0.12
.param g={vref/1.2}

* decision j is taken at 62.5 ns + j*125 ns and its input settles from j*125 ns: pairs
* (t, q) for k = 2 to 4, then (m, q), then both again with the signs swapped
vcm cm 0 pwl(0 {g*c1} 250n {g*c1} 251n {g*c2} 375n {g*c2} 376n {g*c2} 500n {g*c2}
+ 501n {g*c3} 625n {g*c3} 626n {g*c3} 750n {g*c3} 751n {g*c4} 875n {g*c4}
+ 876n {g*c1} 1000n {g*c1} 1001n {g*c2} 1125n {g*c2} 1126n {g*c2} 1250n {g*c2}
+ 1251n {g*c3} 1375n {g*c3} 1376n {g*c3} 1500n {g*c3} 1501n {g*c4} 1625n {g*c4}
+ 1626n {g*c1} 1750n {g*c1} 1751n {g*c2} 1875n {g*c2} 1876n {g*c2} 2000n {g*c2}
+ 2001n {g*c3} 2125n {g*c3} 2126n {g*c3} 2250n {g*c3} 2251n {g*c4} 2375n {g*c4}
+ 2376n {g*c1} 2500n {g*c1} 2501n {g*c2} 2625n {g*c2} 2626n {g*c2} 2750n {g*c2}
+ 2751n {g*c3} 2875n {g*c3} 2876n {g*c3} 3000n {g*c3} 3001n {g*c4} 3125n {g*c4})
vdiff diff 0 pwl(0 {g*t1} 250n {g*t1} 251n {g*q2} 375n {g*q2} 376n {g*t2} 500n {g*t2}
+ 501n {g*q3} 625n {g*q3} 626n {g*t3} 750n {g*t3} 751n {g*q4} 875n {g*q4}
+ 876n {g*m1} 1000n {g*m1} 1001n {g*q2} 1125n {g*q2} 1126n {g*m2} 1250n {g*m2}
+ 1251n {g*q3} 1375n {g*q3} 1376n {g*m3} 1500n {g*m3} 1501n {g*q4} 1625n {g*q4}
+ 1626n {-g*t1} 1750n {-g*t1} 1751n {-g*q2} 1875n {-g*q2} 1876n {-g*t2} 2000n {-g*t2}
+ 2001n {-g*q3} 2125n {-g*q3} 2126n {-g*t3} 2250n {-g*t3} 2251n {-g*q4} 2375n {-g*q4}
+ 2376n {-g*m1} 2500n {-g*m1} 2501n {-g*q2} 2625n {-g*q2} 2626n {-g*m2} 2750n {-g*m2}
+ 2751n {-g*q3} 2875n {-g*q3} 2876n {-g*m3} 3000n {-g*m3} 3001n {-g*q4} 3125n {-g*q4})
binp inp_src 0 v = v(cm) + v(diff)/2
binn inn_src 0 v = v(cm) - v(diff)/2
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
tran 0.1n 3.25u
let supply = v(vdda)[0]
let high = 0.9*supply
let low = 0.1*supply

* decision k of each pair, 60 ns after its clock edge: outp high for the first twelve
* decisions, low for the swapped ones
let failures = 0
let j = 2
while j <= 24
  let tlate = 62.5e-9 + 125e-9*j + 60e-9
  meas tran p find v(outp) at=$&tlate
  meas tran n find v(outn) at=$&tlate
  if j <= 12
    if p < high | n > low
      let failures = failures + 1
    end
  else
    if n < high | p > low
      let failures = failures + 1
    end
  end
  let j = j + 2
end
echo "recovery_failures = $&failures"
.endc
.end
