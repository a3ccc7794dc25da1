* Phacal converter: sampler, DACs, comparator and the controller-side buffers

.subckt sar_adc
+ vinp vinn vref ibias clk_in clk sample_d preamp_en_d
+ cmp_en_d inj_p_d inj_n_d dac_p_d1 dac_p_d2 dac_p_d3 dac_p_d4 dac_p_d5
+ dac_p_d6 dac_p_d7 dac_p_d8 dac_p_d9 dac_p_d10 dac_p_d11 dac_n_d1 dac_n_d2
+ dac_n_d3 dac_n_d4 dac_n_d5 dac_n_d6 dac_n_d7 dac_n_d8 dac_n_d9 dac_n_d10
+ dac_n_d11 cmp_p cmp_n vdda vssa vddd vssd

* clock buffer: CLK reaches the comparator and the controller through it
xbuf_clk clk_in vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2

* controller outputs to the analog inputs, each through a kit buffer on VDDD
xbuf_sample sample_d vssd vssd vddd vddd sample sky130_fd_sc_hd__buf_2
xbuf_preamp preamp_en_d vssd vssd vddd vddd preamp_en sky130_fd_sc_hd__buf_1
xbuf_cmp_en cmp_en_d vssd vssd vddd vddd cmp_en sky130_fd_sc_hd__buf_1
xbuf_inj_p inj_p_d vssd vssd vddd vddd inj_p sky130_fd_sc_hd__buf_1
xbuf_inj_n inj_n_d vssd vssd vddd vddd inj_n sky130_fd_sc_hd__buf_1
xbuf_dac_p1 dac_p_d1 vssd vssd vddd vddd dac_p1 sky130_fd_sc_hd__buf_1
xbuf_dac_p2 dac_p_d2 vssd vssd vddd vddd dac_p2 sky130_fd_sc_hd__buf_1
xbuf_dac_p3 dac_p_d3 vssd vssd vddd vddd dac_p3 sky130_fd_sc_hd__buf_1
xbuf_dac_p4 dac_p_d4 vssd vssd vddd vddd dac_p4 sky130_fd_sc_hd__buf_1
xbuf_dac_p5 dac_p_d5 vssd vssd vddd vddd dac_p5 sky130_fd_sc_hd__buf_1
xbuf_dac_p6 dac_p_d6 vssd vssd vddd vddd dac_p6 sky130_fd_sc_hd__buf_1
xbuf_dac_p7 dac_p_d7 vssd vssd vddd vddd dac_p7 sky130_fd_sc_hd__buf_1
xbuf_dac_p8 dac_p_d8 vssd vssd vddd vddd dac_p8 sky130_fd_sc_hd__buf_1
xbuf_dac_p9 dac_p_d9 vssd vssd vddd vddd dac_p9 sky130_fd_sc_hd__buf_1
xbuf_dac_p10 dac_p_d10 vssd vssd vddd vddd dac_p10 sky130_fd_sc_hd__buf_1
xbuf_dac_p11 dac_p_d11 vssd vssd vddd vddd dac_p11 sky130_fd_sc_hd__buf_1
xbuf_dac_n1 dac_n_d1 vssd vssd vddd vddd dac_n1 sky130_fd_sc_hd__buf_1
xbuf_dac_n2 dac_n_d2 vssd vssd vddd vddd dac_n2 sky130_fd_sc_hd__buf_1
xbuf_dac_n3 dac_n_d3 vssd vssd vddd vddd dac_n3 sky130_fd_sc_hd__buf_1
xbuf_dac_n4 dac_n_d4 vssd vssd vddd vddd dac_n4 sky130_fd_sc_hd__buf_1
xbuf_dac_n5 dac_n_d5 vssd vssd vddd vddd dac_n5 sky130_fd_sc_hd__buf_1
xbuf_dac_n6 dac_n_d6 vssd vssd vddd vddd dac_n6 sky130_fd_sc_hd__buf_1
xbuf_dac_n7 dac_n_d7 vssd vssd vddd vddd dac_n7 sky130_fd_sc_hd__buf_1
xbuf_dac_n8 dac_n_d8 vssd vssd vddd vddd dac_n8 sky130_fd_sc_hd__buf_1
xbuf_dac_n9 dac_n_d9 vssd vssd vddd vddd dac_n9 sky130_fd_sc_hd__buf_1
xbuf_dac_n10 dac_n_d10 vssd vssd vddd vddd dac_n10 sky130_fd_sc_hd__buf_1
xbuf_dac_n11 dac_n_d11 vssd vssd vddd vddd dac_n11 sky130_fd_sc_hd__buf_1

* estimated routing from the buffers to the analog blocks
cw_sample sample vssd 20f
cw_clk clk vssd 15f
cw_preamp_en preamp_en vssd 5f
cw_cmp_en cmp_en vssd 5f
cw_inj_p inj_p vssd 5f
cw_inj_n inj_n vssd 5f

* sampler
xsw_p vinp top_p sample vdda vssa bootstrap_switch
xsw_n vinn top_n sample vdda vssa bootstrap_switch

* capacitor DACs
xdac_p top_p dac_p1 dac_p2 dac_p3 dac_p4 dac_p5 dac_p6 dac_p7 dac_p8 dac_p9 dac_p10 dac_p11 inj_p vref vssa dac
xdac_n top_n dac_n1 dac_n2 dac_n3 dac_n4 dac_n5 dac_n6 dac_n7 dac_n8 dac_n9 dac_n10 dac_n11 inj_n vref vssa dac

* comparator, with the controller's input flops as its load
xcmp top_p top_n clk cmp_en preamp_en ibias cmp_q cmp_qb vdda vssa comparator
xbuf_cmp_p cmp_q vssd vssd vddd vddd cmp_p sky130_fd_sc_hd__buf_1
xbuf_cmp_n cmp_qb vssd vssd vddd vddd cmp_n sky130_fd_sc_hd__buf_1

.ends sar_adc
