Phacal DAC range: top-plate steps of the injection capacitor and of all 11 steps, both sides

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/comparator.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}

* both sides sample the top of the input range, so that the full
* 11-step fall ends near ground as at a full-scale conversion
vin vin_src 0 {vref}
rin_p vin_src in_p 1k
rin_n vin_src in_n 1k

* sample 10 to 385 ns; the p side switches from 500 ns, the n side from 2500 ns
vsmp smp_src 0 pwl(0 0 10n 0 11n {vdd} 385n {vdd} 386n 0)
vinj_p inj_p_src 0 pwl(0 0 500n 0 501n {vdd} 2000n {vdd} 2001n 0)
vd1_p d1_p_src 0 pwl(0 0 1000n 0 1001n {vdd} 2000n {vdd} 2001n 0)
vdr_p dr_p_src 0 pwl(0 0 1500n 0 1501n {vdd} 2000n {vdd} 2001n 0)
vinj_n inj_n_src 0 pwl(0 0 2500n 0 2501n {vdd} 4000n {vdd} 4001n 0)
vd1_n d1_n_src 0 pwl(0 0 3000n 0 3001n {vdd} 4000n {vdd} 4001n 0)
vdr_n dr_n_src 0 pwl(0 0 3500n 0 3501n {vdd} 4000n {vdd} 4001n 0)
vtail tail_src 0 pwl(0 0 400n 0 401n {vdd})

* kit buffers on the digital supply, as from the controller
xb_smp smp_src 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4
xb_tail tail_src 0 0 vddd vddd tail_en sky130_fd_sc_hd__buf_2
xb_inj_p inj_p_src 0 0 vddd vddd inj_p sky130_fd_sc_hd__buf_2
xb_d1_p d1_p_src 0 0 vddd vddd d1_p sky130_fd_sc_hd__buf_2
xb_dr_p dr_p_src 0 0 vddd vddd dr_p sky130_fd_sc_hd__buf_4
xb_inj_n inj_n_src 0 0 vddd vddd inj_n sky130_fd_sc_hd__buf_2
xb_d1_n d1_n_src 0 0 vddd vddd d1_n sky130_fd_sc_hd__buf_2
xb_dr_n dr_n_src 0 0 vddd vddd dr_n sky130_fd_sc_hd__buf_4

* switches, DACs and the comparator with its tail on, as in a conversion
xsp in_p top_p smp vdda 0 bootstrap_switch
xsn in_n top_n smp vdda 0 bootstrap_switch
xdp top_p d1_p dr_p dr_p dr_p dr_p dr_p dr_p dr_p dr_p dr_p dr_p inj_p vref 0 dac
xdn top_n d1_n dr_n dr_n dr_n dr_n dr_n dr_n dr_n dr_n dr_n dr_n inj_n vref 0 dac
ibias ibias 0 0.25u
xcmp top_p top_n 0 0 tail_en ibias cmp_p cmp_n vdda 0 comparator

.control
set num_threads=1
save v(top_p) v(top_n)
tran 0.1n 4500n 0 2n

* settling is the last exit from a 0.25 LSB band around the settled value, in
* either direction, because the top plate undershoots when step 1 switches
let tolerance = 0.25 * 2.4 / 1024
let count = 0

* side p switches from 0 and side n from 2000 ns
foreach side p n
  let start = count * 2000n
  let count = count + 1
  let t_inj = start + 490n
  let t_one = start + 990n
  let t_rest = start + 1490n
  let t_all = start + 1990n
  let t_back = start + 2490n
  let held = -100
  let after_inj = -100
  let after_one = -100
  let after_all = -100
  let restored = -100
  meas tran held find v(top_$side) at=$&t_inj
  meas tran after_inj find v(top_$side) at=$&t_one
  meas tran after_one find v(top_$side) at=$&t_rest
  meas tran after_all find v(top_$side) at=$&t_all
  meas tran restored find v(top_$side) at=$&t_back
  if held = -100 or after_inj = -100 or after_one = -100 or after_all = -100 or restored = -100
    echo "dac_range: a level on side $side was not measured"
    quit 1
  end
  let a_$side = held - after_inj
  let s_$side = after_inj - after_all

  * step 1 alone, then the restore of every step
  let first = 1
  foreach phase step_one restore
    if first
      let edge = start + 1000n
      let stop = t_rest
      let final = after_one
    else
      let edge = start + 2000n
      let stop = t_back
      let final = restored
    end
    let high = final + tolerance
    let low = final - tolerance
    * a level that is never crossed leaves its measure failed and its old value
    let cross_high = -1
    let cross_low = -1
    meas tran cross_high when v(top_$side)=$&high cross=last from=$&edge to=$&stop
    meas tran cross_low when v(top_$side)=$&low cross=last from=$&edge to=$&stop
    if cross_high < 0 and cross_low < 0
      echo "dac_range: $phase on side $side never came within the band"
      quit 1
    end
    if first
      let settle_one_$side = max(cross_high, cross_low) - edge
    else
      let settle_back_$side = max(cross_high, cross_low) - edge
    end
    let first = 0
  end
end

let s_minus_a_p = s_p - a_p
let s_minus_a_n = s_n - a_n
if s_minus_a_p < s_minus_a_n
  let s_v = s_p
  let a_v = a_p
else
  let s_v = s_n
  let a_v = a_n
end
let s_minus_a_v = s_v - a_v
let a_lsb = a_v / (2.4 / 1024)
let settle_fall_ns = 1e9 * max(settle_one_p, settle_one_n)
let settle_restore_ns = 1e9 * max(settle_back_p, settle_back_n)
let settle_ns = max(settle_fall_ns, settle_restore_ns)
let s_p_v = s_p
let s_n_v = s_n
echo "s_v = $&s_v"
echo "a_v = $&a_v"
echo "s_minus_a_v = $&s_minus_a_v"
echo "a_lsb = $&a_lsb"
echo "s_p_v = $&s_p_v"
echo "s_n_v = $&s_n_v"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_restore_ns = $&settle_restore_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
