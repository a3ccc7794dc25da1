* Phacal converter in single-conversion mode: SINGLE high, CAL_EN low, six DC inputs and two over-range ones

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice

* conversion A only from the first frame after the warm-up
.param single = 1
.include $ROOT/benches/converter_frames.sp
.model controller d_cosim simulation="$ROOT/build/rtl/phacal_cosim.so"

.end
