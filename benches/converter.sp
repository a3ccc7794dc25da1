* Phacal converter: whole circuit with the controller in d_cosim, six DC inputs and two over-range ones

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sar_adc.spice

* both conversions in every frame
.param single = 0
.include $ROOT/benches/converter_frames.sp
.model controller d_cosim simulation="$ROOT/build/rtl/phacal_cosim.so"

.end
