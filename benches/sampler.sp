Phacal sampler: bootstrapped switches into both DACs, 64 samples of a 0 dBFS sine near Nyquist

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/comparator.spice

* 250 kS/s frame of 32 cycles of 125 ns, 3 cycles tracking; 31 cycles in 64 samples
.param frame = 4u
.param track = 375n
.param fin = {31 / (64 * frame)}
.param vcm = {vref / 2}
.param amp = {vref / 2}

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}

* input through 1 kOhm per side, antiphase
vsig_p sig_p 0 sin({vcm} {amp} {fin} 0 0 0)
vsig_n sig_n 0 sin({vcm} {-amp} {fin} 0 0 0)
rsrc_p sig_p in_p 1k
rsrc_n sig_n in_n 1k

* sample clock: 1 ns edges through 1 kOhm into a kit buffer on the digital supply
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {track - 1n} {frame})
rclk clk_src clk_in 1k
xbuf clk_in 0 0 vddd vddd smp sky130_fd_sc_hd__buf_4

* switches and DACs, bottom plates at VREF as when tracking
xsp in_p top_p smp vdda 0 bootstrap_switch
xsn in_n top_n smp vdda 0 bootstrap_switch
xdp top_p 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 dac
xdn top_n 0 0 0 0 0 0 0 0 0 0 0 0 vref 0 dac

* comparator input as the load, tail off as while tracking
ibias ibias 0 0.25u
xcmp top_p top_n 0 0 0 ibias cmp_p cmp_n vdda 0 comparator

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(in_p) v(in_n) v(top_p) v(top_n) v(smp) v(vdda)
+ v(xsp.g) v(xsp.cp) v(xsp.cn) v(xsp.z) v(xsp.x) v(xsp.smp_n) v(xsp.smp_d) v(xsp.hold)
+ v(xsn.g) v(xsn.cp) v(xsn.cn) v(xsn.z) v(xsn.x) v(xsn.smp_n) v(xsn.smp_d) v(xsn.hold)
+ v(xsp.vddi) v(xsp.vssi) v(xsp.smp_e) v(xsn.vddi) v(xsn.vssi) v(xsn.smp_e)
tran 0.5n 260u 0 20n

wrdata sampler_nodes.txt v(in_p) v(in_n) v(top_p) v(top_n) v(smp) v(vdda) v(xsp.g) v(xsp.cp) v(xsp.cn) v(xsp.z) v(xsp.x) v(xsp.smp_n) v(xsp.smp_d) v(xsp.hold) v(xsn.g) v(xsn.cp) v(xsn.cn) v(xsn.z) v(xsn.x) v(xsn.smp_n) v(xsn.smp_d) v(xsn.hold) v(xsp.vddi) v(xsp.vssi) v(xsp.smp_e) v(xsn.vddi) v(xsn.vssi) v(xsn.smp_e)
.endc
.end
