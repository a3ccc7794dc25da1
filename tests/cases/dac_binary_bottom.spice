* DAC with a radix 1.62 top and a binary bottom (8, 4, 2 and 1 units)
.subckt dac top d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 inj vref vss
*.PININFO top:B d1:I d2:I d3:I d4:I d5:I d6:I d7:I d8:I d9:I d10:I d11:I inj:I vref:B vss:B
XMp_1 b1 d1 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1_1 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_2 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_3 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_4 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_5 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_6 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_7 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_8 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_9 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_10 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_11 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_12 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_13 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_14 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_15 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_16 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_17 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_18 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_19 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_20 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_21 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_22 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_23 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_24 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_25 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_26 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_27 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_28 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_29 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_30 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_31 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_32 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_33 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_34 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_35 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_36 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_37 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_38 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_39 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_40 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_41 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_42 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_43 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_44 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_45 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_46 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_47 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_48 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_49 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_50 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_51 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_52 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_53 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_54 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_55 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_56 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_57 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_58 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_59 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_60 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_61 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_62 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_63 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_64 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_65 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_66 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_67 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_68 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_69 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_70 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_71 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_72 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_73 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_74 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_75 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_76 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_77 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_78 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_79 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_80 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_81 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_82 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_83 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_84 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_85 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_86 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_87 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_88 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_89 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_90 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_91 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_92 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_93 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_94 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_95 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_96 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_97 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_98 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_99 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_100 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_101 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_102 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_103 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_104 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_105 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_106 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_107 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_108 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_109 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_110 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_111 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_112 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_113 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_114 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_115 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_116 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_117 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_118 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_119 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_120 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_121 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_122 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_123 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_124 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_125 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_126 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_127 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_128 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_129 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_130 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_131 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_132 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_133 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_134 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_135 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_136 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_137 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_138 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_139 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_140 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_141 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_142 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_143 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_144 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_145 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_146 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_147 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_148 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_149 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_150 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_151 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_152 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_153 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_154 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_155 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_156 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_157 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_158 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_159 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_160 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_161 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_162 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_163 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_164 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_165 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_166 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_167 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_168 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_169 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_170 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_171 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_172 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_173 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_174 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_175 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_176 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_177 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_178 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_179 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_180 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_181 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_182 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_183 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_184 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_185 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_186 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_187 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_188 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_189 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_190 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_191 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_192 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_193 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_194 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_195 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_196 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_197 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_198 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_199 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_200 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_201 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_202 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_203 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_204 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_205 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_206 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_207 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_208 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_209 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_210 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_211 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_212 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_213 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_214 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_215 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_216 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_217 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_218 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_219 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_220 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_221 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_222 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_223 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_224 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_225 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_226 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_227 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_228 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_229 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_230 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_231 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_232 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC1_233 top b1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_2 b2 d2 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_2 b2 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC2_1 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_2 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_3 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_4 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_5 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_6 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_7 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_8 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_9 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_10 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_11 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_12 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_13 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_14 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_15 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_16 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_17 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_18 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_19 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_20 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_21 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_22 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_23 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_24 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_25 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_26 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_27 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_28 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_29 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_30 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_31 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_32 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_33 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_34 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_35 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_36 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_37 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_38 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_39 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_40 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_41 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_42 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_43 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_44 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_45 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_46 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_47 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_48 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_49 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_50 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_51 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_52 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_53 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_54 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_55 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_56 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_57 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_58 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_59 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_60 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_61 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_62 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_63 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_64 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_65 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_66 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_67 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_68 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_69 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_70 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_71 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_72 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_73 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_74 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_75 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_76 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_77 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_78 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_79 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_80 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_81 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_82 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_83 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_84 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_85 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_86 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_87 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_88 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_89 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_90 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_91 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_92 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_93 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_94 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_95 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_96 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_97 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_98 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_99 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_100 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_101 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_102 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_103 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_104 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_105 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_106 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_107 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_108 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_109 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_110 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_111 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_112 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_113 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_114 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_115 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_116 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_117 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_118 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_119 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_120 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_121 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_122 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_123 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_124 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_125 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_126 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_127 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_128 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_129 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_130 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_131 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_132 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_133 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_134 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_135 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_136 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_137 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_138 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_139 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_140 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_141 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_142 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_143 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC2_144 top b2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_3 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_3 b3 d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC3_1 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_2 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_3 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_4 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_5 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_6 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_7 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_8 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_9 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_10 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_11 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_12 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_13 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_14 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_15 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_16 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_17 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_18 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_19 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_20 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_21 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_22 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_23 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_24 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_25 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_26 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_27 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_28 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_29 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_30 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_31 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_32 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_33 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_34 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_35 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_36 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_37 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_38 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_39 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_40 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_41 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_42 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_43 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_44 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_45 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_46 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_47 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_48 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_49 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_50 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_51 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_52 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_53 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_54 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_55 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_56 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_57 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_58 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_59 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_60 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_61 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_62 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_63 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_64 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_65 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_66 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_67 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_68 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_69 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_70 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_71 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_72 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_73 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_74 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_75 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_76 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_77 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_78 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_79 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_80 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_81 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_82 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_83 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_84 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_85 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_86 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_87 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_88 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC3_89 top b3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_4 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_4 b4 d4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC4_1 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_2 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_3 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_4 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_5 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_6 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_7 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_8 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_9 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_10 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_11 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_12 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_13 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_14 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_15 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_16 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_17 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_18 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_19 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_20 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_21 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_22 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_23 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_24 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_25 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_26 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_27 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_28 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_29 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_30 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_31 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_32 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_33 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_34 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_35 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_36 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_37 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_38 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_39 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_40 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_41 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_42 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_43 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_44 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_45 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_46 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_47 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_48 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_49 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_50 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_51 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_52 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_53 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_54 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC4_55 top b4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_5 b5 d5 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_5 b5 d5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC5_1 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_2 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_3 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_4 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_5 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_6 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_7 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_8 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_9 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_10 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_11 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_12 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_13 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_14 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_15 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_16 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_17 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_18 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_19 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_20 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_21 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_22 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_23 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_24 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_25 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_26 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_27 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_28 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_29 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_30 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_31 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_32 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_33 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC5_34 top b5 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_6 b6 d6 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_6 b6 d6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC6_1 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_2 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_3 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_4 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_5 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_6 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_7 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_8 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_9 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_10 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_11 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_12 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_13 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_14 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_15 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_16 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_17 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_18 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_19 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_20 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC6_21 top b6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_7 b7 d7 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_7 b7 d7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC7_1 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_2 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_3 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_4 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_5 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_6 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_7 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_8 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_9 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_10 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_11 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_12 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC7_13 top b7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_8 b8 d8 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_8 b8 d8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC8_1 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC8_2 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC8_3 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC8_4 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC8_5 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC8_6 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC8_7 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC8_8 top b8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_9 b9 d9 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_9 b9 d9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC9_1 top b9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC9_2 top b9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC9_3 top b9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC9_4 top b9 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_10 b10 d10 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_10 b10 d10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC10_1 top b10 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XC10_2 top b10 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_11 b11 d11 vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_11 b11 d11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC11_1 top b11 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XMp_a ba inj vref vref sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn_a ba inj vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCa_1 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_2 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_3 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_4 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_5 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_6 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_7 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_8 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_9 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_10 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_11 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCa_12 top ba sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCd_1 top vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
Cwire top vss 20f m=1
.ends
