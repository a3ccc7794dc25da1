* Phacal comparator: preamplifier, StrongARM latch, SR latch and clock gate

.subckt comparator inp inn clk en tail_en ibias outp outn vdda vssa
xpreamp inp inn pre_p pre_n tail_en ibias vdda vssa preamp
xgate clk en vssa vssa vdda vdda latch_clk sky130_fd_sc_hd__and2_1
xlatch pre_p pre_n latch_clk arm_p arm_n vdda vssa strongarm
xhold arm_p arm_n outp outn vdda vssa sr_latch
.ends
