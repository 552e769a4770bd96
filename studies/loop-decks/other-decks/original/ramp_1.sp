* sg13g2_dfrbp_1 threshold reference at nominal: CLK clk0_q0 CLK=0 D=1 RESET_B=1 ramped from 0
.lib cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.option num_threads=1
* Iteration limits, as in the timing decks
.option itl1=100 itl2=50 itl4=10
* Breakpoints closer than 10 fs are merged, as in the timing decks
.option minbreak=1e-14

vdd vdd 0 1.2
vss vss 0 0

* every input starts at 0, steps through the set-up sequence and the case's levels, then the
* pin ramps across the supply
vclk clk 0 pwl(0.000000e0 0.000000e0 9.100000e-9 0.000000e0 9.150000e-9 1.200000e0 1.215000e-8
+ 1.200000e0 1.220000e-8 0.000000e0 1.825000e-8 0.000000e0 1.830000e-8 1.200000e0 2.130000e-8
+ 1.200000e0 2.135000e-8 0.000000e0 4.740000e-8 0.000000e0 2.474000e-7 1.200000e0 2.504000e-7
+ 1.200000e0)
vd d 0 pwl(0.000000e0 0.000000e0 3.000000e-9 0.000000e0 3.050000e-9 1.200000e0 1.520000e-8 1.200000e0
+ 1.525000e-8 0.000000e0 2.435000e-8 0.000000e0 2.440000e-8 1.200000e0 2.504000e-7 1.200000e0)
vreset_b reset_b 0 pwl(0.000000e0 0.000000e0 6.050000e-9 0.000000e0 6.100000e-9 1.200000e0
+ 2.504000e-7 1.200000e0)

x0 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1

.tran 3.333333e-10 2.504000e-7 0 1.666667e-10

.meas tran before find v(q) at=4.740000e-8
.meas tran after find v(q) at=2.489000e-7
.meas tran s0_0 find v(x0.clkneg) at=4.740000e-8
.meas tran s0_1 find v(x0.clkneg) at=4.773333e-8
.meas tran s0_2 find v(x0.clkneg) at=4.806667e-8
.meas tran s0_3 find v(x0.clkneg) at=4.840000e-8
.meas tran s0_4 find v(x0.clkneg) at=4.873333e-8
.meas tran s0_5 find v(x0.clkneg) at=4.906667e-8
.meas tran s0_6 find v(x0.clkneg) at=4.940000e-8
.meas tran s0_7 find v(x0.clkneg) at=4.973333e-8
.meas tran s0_8 find v(x0.clkneg) at=5.006667e-8
.meas tran s0_9 find v(x0.clkneg) at=5.040000e-8
.meas tran s0_10 find v(x0.clkneg) at=5.073333e-8
.meas tran s0_11 find v(x0.clkneg) at=5.106667e-8
.meas tran s0_12 find v(x0.clkneg) at=5.140000e-8
.meas tran s0_13 find v(x0.clkneg) at=5.173333e-8
.meas tran s0_14 find v(x0.clkneg) at=5.206667e-8
.meas tran s0_15 find v(x0.clkneg) at=5.240000e-8
.meas tran s0_16 find v(x0.clkneg) at=5.273333e-8
.meas tran s0_17 find v(x0.clkneg) at=5.306667e-8
.meas tran s0_18 find v(x0.clkneg) at=5.340000e-8
.meas tran s0_19 find v(x0.clkneg) at=5.373333e-8
.meas tran s0_20 find v(x0.clkneg) at=5.406667e-8
.meas tran s0_21 find v(x0.clkneg) at=5.440000e-8
.meas tran s0_22 find v(x0.clkneg) at=5.473333e-8
.meas tran s0_23 find v(x0.clkneg) at=5.506667e-8
.meas tran s0_24 find v(x0.clkneg) at=5.540000e-8
.meas tran s0_25 find v(x0.clkneg) at=5.573333e-8
.meas tran s0_26 find v(x0.clkneg) at=5.606667e-8
.meas tran s0_27 find v(x0.clkneg) at=5.640000e-8
.meas tran s0_28 find v(x0.clkneg) at=5.673333e-8
.meas tran s0_29 find v(x0.clkneg) at=5.706667e-8
.meas tran s0_30 find v(x0.clkneg) at=5.740000e-8
.meas tran s0_31 find v(x0.clkneg) at=5.773333e-8
.meas tran s0_32 find v(x0.clkneg) at=5.806667e-8
.meas tran s0_33 find v(x0.clkneg) at=5.840000e-8
.meas tran s0_34 find v(x0.clkneg) at=5.873333e-8
.meas tran s0_35 find v(x0.clkneg) at=5.906667e-8
.meas tran s0_36 find v(x0.clkneg) at=5.940000e-8
.meas tran s0_37 find v(x0.clkneg) at=5.973333e-8
.meas tran s0_38 find v(x0.clkneg) at=6.006667e-8
.meas tran s0_39 find v(x0.clkneg) at=6.040000e-8
.meas tran s0_40 find v(x0.clkneg) at=6.073333e-8
.meas tran s0_41 find v(x0.clkneg) at=6.106667e-8
.meas tran s0_42 find v(x0.clkneg) at=6.140000e-8
.meas tran s0_43 find v(x0.clkneg) at=6.173333e-8
.meas tran s0_44 find v(x0.clkneg) at=6.206667e-8
.meas tran s0_45 find v(x0.clkneg) at=6.240000e-8
.meas tran s0_46 find v(x0.clkneg) at=6.273333e-8
.meas tran s0_47 find v(x0.clkneg) at=6.306667e-8
.meas tran s0_48 find v(x0.clkneg) at=6.340000e-8
.meas tran s0_49 find v(x0.clkneg) at=6.373333e-8
.meas tran s0_50 find v(x0.clkneg) at=6.406667e-8
.meas tran s0_51 find v(x0.clkneg) at=6.440000e-8
.meas tran s0_52 find v(x0.clkneg) at=6.473333e-8
.meas tran s0_53 find v(x0.clkneg) at=6.506667e-8
.meas tran s0_54 find v(x0.clkneg) at=6.540000e-8
.meas tran s0_55 find v(x0.clkneg) at=6.573333e-8
.meas tran s0_56 find v(x0.clkneg) at=6.606667e-8
.meas tran s0_57 find v(x0.clkneg) at=6.640000e-8
.meas tran s0_58 find v(x0.clkneg) at=6.673333e-8
.meas tran s0_59 find v(x0.clkneg) at=6.706667e-8
.meas tran s0_60 find v(x0.clkneg) at=6.740000e-8
.meas tran s0_61 find v(x0.clkneg) at=6.773333e-8
.meas tran s0_62 find v(x0.clkneg) at=6.806667e-8
.meas tran s0_63 find v(x0.clkneg) at=6.840000e-8
.meas tran s0_64 find v(x0.clkneg) at=6.873333e-8
.meas tran s0_65 find v(x0.clkneg) at=6.906667e-8
.meas tran s0_66 find v(x0.clkneg) at=6.940000e-8
.meas tran s0_67 find v(x0.clkneg) at=6.973333e-8
.meas tran s0_68 find v(x0.clkneg) at=7.006667e-8
.meas tran s0_69 find v(x0.clkneg) at=7.040000e-8
.meas tran s0_70 find v(x0.clkneg) at=7.073333e-8
.meas tran s0_71 find v(x0.clkneg) at=7.106667e-8
.meas tran s0_72 find v(x0.clkneg) at=7.140000e-8
.meas tran s0_73 find v(x0.clkneg) at=7.173333e-8
.meas tran s0_74 find v(x0.clkneg) at=7.206667e-8
.meas tran s0_75 find v(x0.clkneg) at=7.240000e-8
.meas tran s0_76 find v(x0.clkneg) at=7.273333e-8
.meas tran s0_77 find v(x0.clkneg) at=7.306667e-8
.meas tran s0_78 find v(x0.clkneg) at=7.340000e-8
.meas tran s0_79 find v(x0.clkneg) at=7.373333e-8
.meas tran s0_80 find v(x0.clkneg) at=7.406667e-8
.meas tran s0_81 find v(x0.clkneg) at=7.440000e-8
.meas tran s0_82 find v(x0.clkneg) at=7.473333e-8
.meas tran s0_83 find v(x0.clkneg) at=7.506667e-8
.meas tran s0_84 find v(x0.clkneg) at=7.540000e-8
.meas tran s0_85 find v(x0.clkneg) at=7.573333e-8
.meas tran s0_86 find v(x0.clkneg) at=7.606667e-8
.meas tran s0_87 find v(x0.clkneg) at=7.640000e-8
.meas tran s0_88 find v(x0.clkneg) at=7.673333e-8
.meas tran s0_89 find v(x0.clkneg) at=7.706667e-8
.meas tran s0_90 find v(x0.clkneg) at=7.740000e-8
.meas tran s0_91 find v(x0.clkneg) at=7.773333e-8
.meas tran s0_92 find v(x0.clkneg) at=7.806667e-8
.meas tran s0_93 find v(x0.clkneg) at=7.840000e-8
.meas tran s0_94 find v(x0.clkneg) at=7.873333e-8
.meas tran s0_95 find v(x0.clkneg) at=7.906667e-8
.meas tran s0_96 find v(x0.clkneg) at=7.940000e-8
.meas tran s0_97 find v(x0.clkneg) at=7.973333e-8
.meas tran s0_98 find v(x0.clkneg) at=8.006667e-8
.meas tran s0_99 find v(x0.clkneg) at=8.040000e-8
.meas tran s0_100 find v(x0.clkneg) at=8.073333e-8
.meas tran s0_101 find v(x0.clkneg) at=8.106667e-8
.meas tran s0_102 find v(x0.clkneg) at=8.140000e-8
.meas tran s0_103 find v(x0.clkneg) at=8.173333e-8
.meas tran s0_104 find v(x0.clkneg) at=8.206667e-8
.meas tran s0_105 find v(x0.clkneg) at=8.240000e-8
.meas tran s0_106 find v(x0.clkneg) at=8.273333e-8
.meas tran s0_107 find v(x0.clkneg) at=8.306667e-8
.meas tran s0_108 find v(x0.clkneg) at=8.340000e-8
.meas tran s0_109 find v(x0.clkneg) at=8.373333e-8
.meas tran s0_110 find v(x0.clkneg) at=8.406667e-8
.meas tran s0_111 find v(x0.clkneg) at=8.440000e-8
.meas tran s0_112 find v(x0.clkneg) at=8.473333e-8
.meas tran s0_113 find v(x0.clkneg) at=8.506667e-8
.meas tran s0_114 find v(x0.clkneg) at=8.540000e-8
.meas tran s0_115 find v(x0.clkneg) at=8.573333e-8
.meas tran s0_116 find v(x0.clkneg) at=8.606667e-8
.meas tran s0_117 find v(x0.clkneg) at=8.640000e-8
.meas tran s0_118 find v(x0.clkneg) at=8.673333e-8
.meas tran s0_119 find v(x0.clkneg) at=8.706667e-8
.meas tran s0_120 find v(x0.clkneg) at=8.740000e-8
.meas tran s0_121 find v(x0.clkneg) at=8.773333e-8
.meas tran s0_122 find v(x0.clkneg) at=8.806667e-8
.meas tran s0_123 find v(x0.clkneg) at=8.840000e-8
.meas tran s0_124 find v(x0.clkneg) at=8.873333e-8
.meas tran s0_125 find v(x0.clkneg) at=8.906667e-8
.meas tran s0_126 find v(x0.clkneg) at=8.940000e-8
.meas tran s0_127 find v(x0.clkneg) at=8.973333e-8
.meas tran s0_128 find v(x0.clkneg) at=9.006667e-8
.meas tran s0_129 find v(x0.clkneg) at=9.040000e-8
.meas tran s0_130 find v(x0.clkneg) at=9.073333e-8
.meas tran s0_131 find v(x0.clkneg) at=9.106667e-8
.meas tran s0_132 find v(x0.clkneg) at=9.140000e-8
.meas tran s0_133 find v(x0.clkneg) at=9.173333e-8
.meas tran s0_134 find v(x0.clkneg) at=9.206667e-8
.meas tran s0_135 find v(x0.clkneg) at=9.240000e-8
.meas tran s0_136 find v(x0.clkneg) at=9.273333e-8
.meas tran s0_137 find v(x0.clkneg) at=9.306667e-8
.meas tran s0_138 find v(x0.clkneg) at=9.340000e-8
.meas tran s0_139 find v(x0.clkneg) at=9.373333e-8
.meas tran s0_140 find v(x0.clkneg) at=9.406667e-8
.meas tran s0_141 find v(x0.clkneg) at=9.440000e-8
.meas tran s0_142 find v(x0.clkneg) at=9.473333e-8
.meas tran s0_143 find v(x0.clkneg) at=9.506667e-8
.meas tran s0_144 find v(x0.clkneg) at=9.540000e-8
.meas tran s0_145 find v(x0.clkneg) at=9.573333e-8
.meas tran s0_146 find v(x0.clkneg) at=9.606667e-8
.meas tran s0_147 find v(x0.clkneg) at=9.640000e-8
.meas tran s0_148 find v(x0.clkneg) at=9.673333e-8
.meas tran s0_149 find v(x0.clkneg) at=9.706667e-8
.meas tran s0_150 find v(x0.clkneg) at=9.740000e-8
.meas tran s0_151 find v(x0.clkneg) at=9.773333e-8
.meas tran s0_152 find v(x0.clkneg) at=9.806667e-8
.meas tran s0_153 find v(x0.clkneg) at=9.840000e-8
.meas tran s0_154 find v(x0.clkneg) at=9.873333e-8
.meas tran s0_155 find v(x0.clkneg) at=9.906667e-8
.meas tran s0_156 find v(x0.clkneg) at=9.940000e-8
.meas tran s0_157 find v(x0.clkneg) at=9.973333e-8
.meas tran s0_158 find v(x0.clkneg) at=1.000667e-7
.meas tran s0_159 find v(x0.clkneg) at=1.004000e-7
.meas tran s0_160 find v(x0.clkneg) at=1.007333e-7
.meas tran s0_161 find v(x0.clkneg) at=1.010667e-7
.meas tran s0_162 find v(x0.clkneg) at=1.014000e-7
.meas tran s0_163 find v(x0.clkneg) at=1.017333e-7
.meas tran s0_164 find v(x0.clkneg) at=1.020667e-7
.meas tran s0_165 find v(x0.clkneg) at=1.024000e-7
.meas tran s0_166 find v(x0.clkneg) at=1.027333e-7
.meas tran s0_167 find v(x0.clkneg) at=1.030667e-7
.meas tran s0_168 find v(x0.clkneg) at=1.034000e-7
.meas tran s0_169 find v(x0.clkneg) at=1.037333e-7
.meas tran s0_170 find v(x0.clkneg) at=1.040667e-7
.meas tran s0_171 find v(x0.clkneg) at=1.044000e-7
.meas tran s0_172 find v(x0.clkneg) at=1.047333e-7
.meas tran s0_173 find v(x0.clkneg) at=1.050667e-7
.meas tran s0_174 find v(x0.clkneg) at=1.054000e-7
.meas tran s0_175 find v(x0.clkneg) at=1.057333e-7
.meas tran s0_176 find v(x0.clkneg) at=1.060667e-7
.meas tran s0_177 find v(x0.clkneg) at=1.064000e-7
.meas tran s0_178 find v(x0.clkneg) at=1.067333e-7
.meas tran s0_179 find v(x0.clkneg) at=1.070667e-7
.meas tran s0_180 find v(x0.clkneg) at=1.074000e-7
.meas tran s0_181 find v(x0.clkneg) at=1.077333e-7
.meas tran s0_182 find v(x0.clkneg) at=1.080667e-7
.meas tran s0_183 find v(x0.clkneg) at=1.084000e-7
.meas tran s0_184 find v(x0.clkneg) at=1.087333e-7
.meas tran s0_185 find v(x0.clkneg) at=1.090667e-7
.meas tran s0_186 find v(x0.clkneg) at=1.094000e-7
.meas tran s0_187 find v(x0.clkneg) at=1.097333e-7
.meas tran s0_188 find v(x0.clkneg) at=1.100667e-7
.meas tran s0_189 find v(x0.clkneg) at=1.104000e-7
.meas tran s0_190 find v(x0.clkneg) at=1.107333e-7
.meas tran s0_191 find v(x0.clkneg) at=1.110667e-7
.meas tran s0_192 find v(x0.clkneg) at=1.114000e-7
.meas tran s0_193 find v(x0.clkneg) at=1.117333e-7
.meas tran s0_194 find v(x0.clkneg) at=1.120667e-7
.meas tran s0_195 find v(x0.clkneg) at=1.124000e-7
.meas tran s0_196 find v(x0.clkneg) at=1.127333e-7
.meas tran s0_197 find v(x0.clkneg) at=1.130667e-7
.meas tran s0_198 find v(x0.clkneg) at=1.134000e-7
.meas tran s0_199 find v(x0.clkneg) at=1.137333e-7
.meas tran s0_200 find v(x0.clkneg) at=1.140667e-7
.meas tran s0_201 find v(x0.clkneg) at=1.144000e-7
.meas tran s0_202 find v(x0.clkneg) at=1.147333e-7
.meas tran s0_203 find v(x0.clkneg) at=1.150667e-7
.meas tran s0_204 find v(x0.clkneg) at=1.154000e-7
.meas tran s0_205 find v(x0.clkneg) at=1.157333e-7
.meas tran s0_206 find v(x0.clkneg) at=1.160667e-7
.meas tran s0_207 find v(x0.clkneg) at=1.164000e-7
.meas tran s0_208 find v(x0.clkneg) at=1.167333e-7
.meas tran s0_209 find v(x0.clkneg) at=1.170667e-7
.meas tran s0_210 find v(x0.clkneg) at=1.174000e-7
.meas tran s0_211 find v(x0.clkneg) at=1.177333e-7
.meas tran s0_212 find v(x0.clkneg) at=1.180667e-7
.meas tran s0_213 find v(x0.clkneg) at=1.184000e-7
.meas tran s0_214 find v(x0.clkneg) at=1.187333e-7
.meas tran s0_215 find v(x0.clkneg) at=1.190667e-7
.meas tran s0_216 find v(x0.clkneg) at=1.194000e-7
.meas tran s0_217 find v(x0.clkneg) at=1.197333e-7
.meas tran s0_218 find v(x0.clkneg) at=1.200667e-7
.meas tran s0_219 find v(x0.clkneg) at=1.204000e-7
.meas tran s0_220 find v(x0.clkneg) at=1.207333e-7
.meas tran s0_221 find v(x0.clkneg) at=1.210667e-7
.meas tran s0_222 find v(x0.clkneg) at=1.214000e-7
.meas tran s0_223 find v(x0.clkneg) at=1.217333e-7
.meas tran s0_224 find v(x0.clkneg) at=1.220667e-7
.meas tran s0_225 find v(x0.clkneg) at=1.224000e-7
.meas tran s0_226 find v(x0.clkneg) at=1.227333e-7
.meas tran s0_227 find v(x0.clkneg) at=1.230667e-7
.meas tran s0_228 find v(x0.clkneg) at=1.234000e-7
.meas tran s0_229 find v(x0.clkneg) at=1.237333e-7
.meas tran s0_230 find v(x0.clkneg) at=1.240667e-7
.meas tran s0_231 find v(x0.clkneg) at=1.244000e-7
.meas tran s0_232 find v(x0.clkneg) at=1.247333e-7
.meas tran s0_233 find v(x0.clkneg) at=1.250667e-7
.meas tran s0_234 find v(x0.clkneg) at=1.254000e-7
.meas tran s0_235 find v(x0.clkneg) at=1.257333e-7
.meas tran s0_236 find v(x0.clkneg) at=1.260667e-7
.meas tran s0_237 find v(x0.clkneg) at=1.264000e-7
.meas tran s0_238 find v(x0.clkneg) at=1.267333e-7
.meas tran s0_239 find v(x0.clkneg) at=1.270667e-7
.meas tran s0_240 find v(x0.clkneg) at=1.274000e-7
.meas tran s0_241 find v(x0.clkneg) at=1.277333e-7
.meas tran s0_242 find v(x0.clkneg) at=1.280667e-7
.meas tran s0_243 find v(x0.clkneg) at=1.284000e-7
.meas tran s0_244 find v(x0.clkneg) at=1.287333e-7
.meas tran s0_245 find v(x0.clkneg) at=1.290667e-7
.meas tran s0_246 find v(x0.clkneg) at=1.294000e-7
.meas tran s0_247 find v(x0.clkneg) at=1.297333e-7
.meas tran s0_248 find v(x0.clkneg) at=1.300667e-7
.meas tran s0_249 find v(x0.clkneg) at=1.304000e-7
.meas tran s0_250 find v(x0.clkneg) at=1.307333e-7
.meas tran s0_251 find v(x0.clkneg) at=1.310667e-7
.meas tran s0_252 find v(x0.clkneg) at=1.314000e-7
.meas tran s0_253 find v(x0.clkneg) at=1.317333e-7
.meas tran s0_254 find v(x0.clkneg) at=1.320667e-7
.meas tran s0_255 find v(x0.clkneg) at=1.324000e-7
.meas tran s0_256 find v(x0.clkneg) at=1.327333e-7
.meas tran s0_257 find v(x0.clkneg) at=1.330667e-7
.meas tran s0_258 find v(x0.clkneg) at=1.334000e-7
.meas tran s0_259 find v(x0.clkneg) at=1.337333e-7
.meas tran s0_260 find v(x0.clkneg) at=1.340667e-7
.meas tran s0_261 find v(x0.clkneg) at=1.344000e-7
.meas tran s0_262 find v(x0.clkneg) at=1.347333e-7
.meas tran s0_263 find v(x0.clkneg) at=1.350667e-7
.meas tran s0_264 find v(x0.clkneg) at=1.354000e-7
.meas tran s0_265 find v(x0.clkneg) at=1.357333e-7
.meas tran s0_266 find v(x0.clkneg) at=1.360667e-7
.meas tran s0_267 find v(x0.clkneg) at=1.364000e-7
.meas tran s0_268 find v(x0.clkneg) at=1.367333e-7
.meas tran s0_269 find v(x0.clkneg) at=1.370667e-7
.meas tran s0_270 find v(x0.clkneg) at=1.374000e-7
.meas tran s0_271 find v(x0.clkneg) at=1.377333e-7
.meas tran s0_272 find v(x0.clkneg) at=1.380667e-7
.meas tran s0_273 find v(x0.clkneg) at=1.384000e-7
.meas tran s0_274 find v(x0.clkneg) at=1.387333e-7
.meas tran s0_275 find v(x0.clkneg) at=1.390667e-7
.meas tran s0_276 find v(x0.clkneg) at=1.394000e-7
.meas tran s0_277 find v(x0.clkneg) at=1.397333e-7
.meas tran s0_278 find v(x0.clkneg) at=1.400667e-7
.meas tran s0_279 find v(x0.clkneg) at=1.404000e-7
.meas tran s0_280 find v(x0.clkneg) at=1.407333e-7
.meas tran s0_281 find v(x0.clkneg) at=1.410667e-7
.meas tran s0_282 find v(x0.clkneg) at=1.414000e-7
.meas tran s0_283 find v(x0.clkneg) at=1.417333e-7
.meas tran s0_284 find v(x0.clkneg) at=1.420667e-7
.meas tran s0_285 find v(x0.clkneg) at=1.424000e-7
.meas tran s0_286 find v(x0.clkneg) at=1.427333e-7
.meas tran s0_287 find v(x0.clkneg) at=1.430667e-7
.meas tran s0_288 find v(x0.clkneg) at=1.434000e-7
.meas tran s0_289 find v(x0.clkneg) at=1.437333e-7
.meas tran s0_290 find v(x0.clkneg) at=1.440667e-7
.meas tran s0_291 find v(x0.clkneg) at=1.444000e-7
.meas tran s0_292 find v(x0.clkneg) at=1.447333e-7
.meas tran s0_293 find v(x0.clkneg) at=1.450667e-7
.meas tran s0_294 find v(x0.clkneg) at=1.454000e-7
.meas tran s0_295 find v(x0.clkneg) at=1.457333e-7
.meas tran s0_296 find v(x0.clkneg) at=1.460667e-7
.meas tran s0_297 find v(x0.clkneg) at=1.464000e-7
.meas tran s0_298 find v(x0.clkneg) at=1.467333e-7
.meas tran s0_299 find v(x0.clkneg) at=1.470667e-7
.meas tran s0_300 find v(x0.clkneg) at=1.474000e-7
.meas tran s0_301 find v(x0.clkneg) at=1.477333e-7
.meas tran s0_302 find v(x0.clkneg) at=1.480667e-7
.meas tran s0_303 find v(x0.clkneg) at=1.484000e-7
.meas tran s0_304 find v(x0.clkneg) at=1.487333e-7
.meas tran s0_305 find v(x0.clkneg) at=1.490667e-7
.meas tran s0_306 find v(x0.clkneg) at=1.494000e-7
.meas tran s0_307 find v(x0.clkneg) at=1.497333e-7
.meas tran s0_308 find v(x0.clkneg) at=1.500667e-7
.meas tran s0_309 find v(x0.clkneg) at=1.504000e-7
.meas tran s0_310 find v(x0.clkneg) at=1.507333e-7
.meas tran s0_311 find v(x0.clkneg) at=1.510667e-7
.meas tran s0_312 find v(x0.clkneg) at=1.514000e-7
.meas tran s0_313 find v(x0.clkneg) at=1.517333e-7
.meas tran s0_314 find v(x0.clkneg) at=1.520667e-7
.meas tran s0_315 find v(x0.clkneg) at=1.524000e-7
.meas tran s0_316 find v(x0.clkneg) at=1.527333e-7
.meas tran s0_317 find v(x0.clkneg) at=1.530667e-7
.meas tran s0_318 find v(x0.clkneg) at=1.534000e-7
.meas tran s0_319 find v(x0.clkneg) at=1.537333e-7
.meas tran s0_320 find v(x0.clkneg) at=1.540667e-7
.meas tran s0_321 find v(x0.clkneg) at=1.544000e-7
.meas tran s0_322 find v(x0.clkneg) at=1.547333e-7
.meas tran s0_323 find v(x0.clkneg) at=1.550667e-7
.meas tran s0_324 find v(x0.clkneg) at=1.554000e-7
.meas tran s0_325 find v(x0.clkneg) at=1.557333e-7
.meas tran s0_326 find v(x0.clkneg) at=1.560667e-7
.meas tran s0_327 find v(x0.clkneg) at=1.564000e-7
.meas tran s0_328 find v(x0.clkneg) at=1.567333e-7
.meas tran s0_329 find v(x0.clkneg) at=1.570667e-7
.meas tran s0_330 find v(x0.clkneg) at=1.574000e-7
.meas tran s0_331 find v(x0.clkneg) at=1.577333e-7
.meas tran s0_332 find v(x0.clkneg) at=1.580667e-7
.meas tran s0_333 find v(x0.clkneg) at=1.584000e-7
.meas tran s0_334 find v(x0.clkneg) at=1.587333e-7
.meas tran s0_335 find v(x0.clkneg) at=1.590667e-7
.meas tran s0_336 find v(x0.clkneg) at=1.594000e-7
.meas tran s0_337 find v(x0.clkneg) at=1.597333e-7
.meas tran s0_338 find v(x0.clkneg) at=1.600667e-7
.meas tran s0_339 find v(x0.clkneg) at=1.604000e-7
.meas tran s0_340 find v(x0.clkneg) at=1.607333e-7
.meas tran s0_341 find v(x0.clkneg) at=1.610667e-7
.meas tran s0_342 find v(x0.clkneg) at=1.614000e-7
.meas tran s0_343 find v(x0.clkneg) at=1.617333e-7
.meas tran s0_344 find v(x0.clkneg) at=1.620667e-7
.meas tran s0_345 find v(x0.clkneg) at=1.624000e-7
.meas tran s0_346 find v(x0.clkneg) at=1.627333e-7
.meas tran s0_347 find v(x0.clkneg) at=1.630667e-7
.meas tran s0_348 find v(x0.clkneg) at=1.634000e-7
.meas tran s0_349 find v(x0.clkneg) at=1.637333e-7
.meas tran s0_350 find v(x0.clkneg) at=1.640667e-7
.meas tran s0_351 find v(x0.clkneg) at=1.644000e-7
.meas tran s0_352 find v(x0.clkneg) at=1.647333e-7
.meas tran s0_353 find v(x0.clkneg) at=1.650667e-7
.meas tran s0_354 find v(x0.clkneg) at=1.654000e-7
.meas tran s0_355 find v(x0.clkneg) at=1.657333e-7
.meas tran s0_356 find v(x0.clkneg) at=1.660667e-7
.meas tran s0_357 find v(x0.clkneg) at=1.664000e-7
.meas tran s0_358 find v(x0.clkneg) at=1.667333e-7
.meas tran s0_359 find v(x0.clkneg) at=1.670667e-7
.meas tran s0_360 find v(x0.clkneg) at=1.674000e-7
.meas tran s0_361 find v(x0.clkneg) at=1.677333e-7
.meas tran s0_362 find v(x0.clkneg) at=1.680667e-7
.meas tran s0_363 find v(x0.clkneg) at=1.684000e-7
.meas tran s0_364 find v(x0.clkneg) at=1.687333e-7
.meas tran s0_365 find v(x0.clkneg) at=1.690667e-7
.meas tran s0_366 find v(x0.clkneg) at=1.694000e-7
.meas tran s0_367 find v(x0.clkneg) at=1.697333e-7
.meas tran s0_368 find v(x0.clkneg) at=1.700667e-7
.meas tran s0_369 find v(x0.clkneg) at=1.704000e-7
.meas tran s0_370 find v(x0.clkneg) at=1.707333e-7
.meas tran s0_371 find v(x0.clkneg) at=1.710667e-7
.meas tran s0_372 find v(x0.clkneg) at=1.714000e-7
.meas tran s0_373 find v(x0.clkneg) at=1.717333e-7
.meas tran s0_374 find v(x0.clkneg) at=1.720667e-7
.meas tran s0_375 find v(x0.clkneg) at=1.724000e-7
.meas tran s0_376 find v(x0.clkneg) at=1.727333e-7
.meas tran s0_377 find v(x0.clkneg) at=1.730667e-7
.meas tran s0_378 find v(x0.clkneg) at=1.734000e-7
.meas tran s0_379 find v(x0.clkneg) at=1.737333e-7
.meas tran s0_380 find v(x0.clkneg) at=1.740667e-7
.meas tran s0_381 find v(x0.clkneg) at=1.744000e-7
.meas tran s0_382 find v(x0.clkneg) at=1.747333e-7
.meas tran s0_383 find v(x0.clkneg) at=1.750667e-7
.meas tran s0_384 find v(x0.clkneg) at=1.754000e-7
.meas tran s0_385 find v(x0.clkneg) at=1.757333e-7
.meas tran s0_386 find v(x0.clkneg) at=1.760667e-7
.meas tran s0_387 find v(x0.clkneg) at=1.764000e-7
.meas tran s0_388 find v(x0.clkneg) at=1.767333e-7
.meas tran s0_389 find v(x0.clkneg) at=1.770667e-7
.meas tran s0_390 find v(x0.clkneg) at=1.774000e-7
.meas tran s0_391 find v(x0.clkneg) at=1.777333e-7
.meas tran s0_392 find v(x0.clkneg) at=1.780667e-7
.meas tran s0_393 find v(x0.clkneg) at=1.784000e-7
.meas tran s0_394 find v(x0.clkneg) at=1.787333e-7
.meas tran s0_395 find v(x0.clkneg) at=1.790667e-7
.meas tran s0_396 find v(x0.clkneg) at=1.794000e-7
.meas tran s0_397 find v(x0.clkneg) at=1.797333e-7
.meas tran s0_398 find v(x0.clkneg) at=1.800667e-7
.meas tran s0_399 find v(x0.clkneg) at=1.804000e-7
.meas tran s0_400 find v(x0.clkneg) at=1.807333e-7
.meas tran s0_401 find v(x0.clkneg) at=1.810667e-7
.meas tran s0_402 find v(x0.clkneg) at=1.814000e-7
.meas tran s0_403 find v(x0.clkneg) at=1.817333e-7
.meas tran s0_404 find v(x0.clkneg) at=1.820667e-7
.meas tran s0_405 find v(x0.clkneg) at=1.824000e-7
.meas tran s0_406 find v(x0.clkneg) at=1.827333e-7
.meas tran s0_407 find v(x0.clkneg) at=1.830667e-7
.meas tran s0_408 find v(x0.clkneg) at=1.834000e-7
.meas tran s0_409 find v(x0.clkneg) at=1.837333e-7
.meas tran s0_410 find v(x0.clkneg) at=1.840667e-7
.meas tran s0_411 find v(x0.clkneg) at=1.844000e-7
.meas tran s0_412 find v(x0.clkneg) at=1.847333e-7
.meas tran s0_413 find v(x0.clkneg) at=1.850667e-7
.meas tran s0_414 find v(x0.clkneg) at=1.854000e-7
.meas tran s0_415 find v(x0.clkneg) at=1.857333e-7
.meas tran s0_416 find v(x0.clkneg) at=1.860667e-7
.meas tran s0_417 find v(x0.clkneg) at=1.864000e-7
.meas tran s0_418 find v(x0.clkneg) at=1.867333e-7
.meas tran s0_419 find v(x0.clkneg) at=1.870667e-7
.meas tran s0_420 find v(x0.clkneg) at=1.874000e-7
.meas tran s0_421 find v(x0.clkneg) at=1.877333e-7
.meas tran s0_422 find v(x0.clkneg) at=1.880667e-7
.meas tran s0_423 find v(x0.clkneg) at=1.884000e-7
.meas tran s0_424 find v(x0.clkneg) at=1.887333e-7
.meas tran s0_425 find v(x0.clkneg) at=1.890667e-7
.meas tran s0_426 find v(x0.clkneg) at=1.894000e-7
.meas tran s0_427 find v(x0.clkneg) at=1.897333e-7
.meas tran s0_428 find v(x0.clkneg) at=1.900667e-7
.meas tran s0_429 find v(x0.clkneg) at=1.904000e-7
.meas tran s0_430 find v(x0.clkneg) at=1.907333e-7
.meas tran s0_431 find v(x0.clkneg) at=1.910667e-7
.meas tran s0_432 find v(x0.clkneg) at=1.914000e-7
.meas tran s0_433 find v(x0.clkneg) at=1.917333e-7
.meas tran s0_434 find v(x0.clkneg) at=1.920667e-7
.meas tran s0_435 find v(x0.clkneg) at=1.924000e-7
.meas tran s0_436 find v(x0.clkneg) at=1.927333e-7
.meas tran s0_437 find v(x0.clkneg) at=1.930667e-7
.meas tran s0_438 find v(x0.clkneg) at=1.934000e-7
.meas tran s0_439 find v(x0.clkneg) at=1.937333e-7
.meas tran s0_440 find v(x0.clkneg) at=1.940667e-7
.meas tran s0_441 find v(x0.clkneg) at=1.944000e-7
.meas tran s0_442 find v(x0.clkneg) at=1.947333e-7
.meas tran s0_443 find v(x0.clkneg) at=1.950667e-7
.meas tran s0_444 find v(x0.clkneg) at=1.954000e-7
.meas tran s0_445 find v(x0.clkneg) at=1.957333e-7
.meas tran s0_446 find v(x0.clkneg) at=1.960667e-7
.meas tran s0_447 find v(x0.clkneg) at=1.964000e-7
.meas tran s0_448 find v(x0.clkneg) at=1.967333e-7
.meas tran s0_449 find v(x0.clkneg) at=1.970667e-7
.meas tran s0_450 find v(x0.clkneg) at=1.974000e-7
.meas tran s0_451 find v(x0.clkneg) at=1.977333e-7
.meas tran s0_452 find v(x0.clkneg) at=1.980667e-7
.meas tran s0_453 find v(x0.clkneg) at=1.984000e-7
.meas tran s0_454 find v(x0.clkneg) at=1.987333e-7
.meas tran s0_455 find v(x0.clkneg) at=1.990667e-7
.meas tran s0_456 find v(x0.clkneg) at=1.994000e-7
.meas tran s0_457 find v(x0.clkneg) at=1.997333e-7
.meas tran s0_458 find v(x0.clkneg) at=2.000667e-7
.meas tran s0_459 find v(x0.clkneg) at=2.004000e-7
.meas tran s0_460 find v(x0.clkneg) at=2.007333e-7
.meas tran s0_461 find v(x0.clkneg) at=2.010667e-7
.meas tran s0_462 find v(x0.clkneg) at=2.014000e-7
.meas tran s0_463 find v(x0.clkneg) at=2.017333e-7
.meas tran s0_464 find v(x0.clkneg) at=2.020667e-7
.meas tran s0_465 find v(x0.clkneg) at=2.024000e-7
.meas tran s0_466 find v(x0.clkneg) at=2.027333e-7
.meas tran s0_467 find v(x0.clkneg) at=2.030667e-7
.meas tran s0_468 find v(x0.clkneg) at=2.034000e-7
.meas tran s0_469 find v(x0.clkneg) at=2.037333e-7
.meas tran s0_470 find v(x0.clkneg) at=2.040667e-7
.meas tran s0_471 find v(x0.clkneg) at=2.044000e-7
.meas tran s0_472 find v(x0.clkneg) at=2.047333e-7
.meas tran s0_473 find v(x0.clkneg) at=2.050667e-7
.meas tran s0_474 find v(x0.clkneg) at=2.054000e-7
.meas tran s0_475 find v(x0.clkneg) at=2.057333e-7
.meas tran s0_476 find v(x0.clkneg) at=2.060667e-7
.meas tran s0_477 find v(x0.clkneg) at=2.064000e-7
.meas tran s0_478 find v(x0.clkneg) at=2.067333e-7
.meas tran s0_479 find v(x0.clkneg) at=2.070667e-7
.meas tran s0_480 find v(x0.clkneg) at=2.074000e-7
.meas tran s0_481 find v(x0.clkneg) at=2.077333e-7
.meas tran s0_482 find v(x0.clkneg) at=2.080667e-7
.meas tran s0_483 find v(x0.clkneg) at=2.084000e-7
.meas tran s0_484 find v(x0.clkneg) at=2.087333e-7
.meas tran s0_485 find v(x0.clkneg) at=2.090667e-7
.meas tran s0_486 find v(x0.clkneg) at=2.094000e-7
.meas tran s0_487 find v(x0.clkneg) at=2.097333e-7
.meas tran s0_488 find v(x0.clkneg) at=2.100667e-7
.meas tran s0_489 find v(x0.clkneg) at=2.104000e-7
.meas tran s0_490 find v(x0.clkneg) at=2.107333e-7
.meas tran s0_491 find v(x0.clkneg) at=2.110667e-7
.meas tran s0_492 find v(x0.clkneg) at=2.114000e-7
.meas tran s0_493 find v(x0.clkneg) at=2.117333e-7
.meas tran s0_494 find v(x0.clkneg) at=2.120667e-7
.meas tran s0_495 find v(x0.clkneg) at=2.124000e-7
.meas tran s0_496 find v(x0.clkneg) at=2.127333e-7
.meas tran s0_497 find v(x0.clkneg) at=2.130667e-7
.meas tran s0_498 find v(x0.clkneg) at=2.134000e-7
.meas tran s0_499 find v(x0.clkneg) at=2.137333e-7
.meas tran s0_500 find v(x0.clkneg) at=2.140667e-7
.meas tran s0_501 find v(x0.clkneg) at=2.144000e-7
.meas tran s0_502 find v(x0.clkneg) at=2.147333e-7
.meas tran s0_503 find v(x0.clkneg) at=2.150667e-7
.meas tran s0_504 find v(x0.clkneg) at=2.154000e-7
.meas tran s0_505 find v(x0.clkneg) at=2.157333e-7
.meas tran s0_506 find v(x0.clkneg) at=2.160667e-7
.meas tran s0_507 find v(x0.clkneg) at=2.164000e-7
.meas tran s0_508 find v(x0.clkneg) at=2.167333e-7
.meas tran s0_509 find v(x0.clkneg) at=2.170667e-7
.meas tran s0_510 find v(x0.clkneg) at=2.174000e-7
.meas tran s0_511 find v(x0.clkneg) at=2.177333e-7
.meas tran s0_512 find v(x0.clkneg) at=2.180667e-7
.meas tran s0_513 find v(x0.clkneg) at=2.184000e-7
.meas tran s0_514 find v(x0.clkneg) at=2.187333e-7
.meas tran s0_515 find v(x0.clkneg) at=2.190667e-7
.meas tran s0_516 find v(x0.clkneg) at=2.194000e-7
.meas tran s0_517 find v(x0.clkneg) at=2.197333e-7
.meas tran s0_518 find v(x0.clkneg) at=2.200667e-7
.meas tran s0_519 find v(x0.clkneg) at=2.204000e-7
.meas tran s0_520 find v(x0.clkneg) at=2.207333e-7
.meas tran s0_521 find v(x0.clkneg) at=2.210667e-7
.meas tran s0_522 find v(x0.clkneg) at=2.214000e-7
.meas tran s0_523 find v(x0.clkneg) at=2.217333e-7
.meas tran s0_524 find v(x0.clkneg) at=2.220667e-7
.meas tran s0_525 find v(x0.clkneg) at=2.224000e-7
.meas tran s0_526 find v(x0.clkneg) at=2.227333e-7
.meas tran s0_527 find v(x0.clkneg) at=2.230667e-7
.meas tran s0_528 find v(x0.clkneg) at=2.234000e-7
.meas tran s0_529 find v(x0.clkneg) at=2.237333e-7
.meas tran s0_530 find v(x0.clkneg) at=2.240667e-7
.meas tran s0_531 find v(x0.clkneg) at=2.244000e-7
.meas tran s0_532 find v(x0.clkneg) at=2.247333e-7
.meas tran s0_533 find v(x0.clkneg) at=2.250667e-7
.meas tran s0_534 find v(x0.clkneg) at=2.254000e-7
.meas tran s0_535 find v(x0.clkneg) at=2.257333e-7
.meas tran s0_536 find v(x0.clkneg) at=2.260667e-7
.meas tran s0_537 find v(x0.clkneg) at=2.264000e-7
.meas tran s0_538 find v(x0.clkneg) at=2.267333e-7
.meas tran s0_539 find v(x0.clkneg) at=2.270667e-7
.meas tran s0_540 find v(x0.clkneg) at=2.274000e-7
.meas tran s0_541 find v(x0.clkneg) at=2.277333e-7
.meas tran s0_542 find v(x0.clkneg) at=2.280667e-7
.meas tran s0_543 find v(x0.clkneg) at=2.284000e-7
.meas tran s0_544 find v(x0.clkneg) at=2.287333e-7
.meas tran s0_545 find v(x0.clkneg) at=2.290667e-7
.meas tran s0_546 find v(x0.clkneg) at=2.294000e-7
.meas tran s0_547 find v(x0.clkneg) at=2.297333e-7
.meas tran s0_548 find v(x0.clkneg) at=2.300667e-7
.meas tran s0_549 find v(x0.clkneg) at=2.304000e-7
.meas tran s0_550 find v(x0.clkneg) at=2.307333e-7
.meas tran s0_551 find v(x0.clkneg) at=2.310667e-7
.meas tran s0_552 find v(x0.clkneg) at=2.314000e-7
.meas tran s0_553 find v(x0.clkneg) at=2.317333e-7
.meas tran s0_554 find v(x0.clkneg) at=2.320667e-7
.meas tran s0_555 find v(x0.clkneg) at=2.324000e-7
.meas tran s0_556 find v(x0.clkneg) at=2.327333e-7
.meas tran s0_557 find v(x0.clkneg) at=2.330667e-7
.meas tran s0_558 find v(x0.clkneg) at=2.334000e-7
.meas tran s0_559 find v(x0.clkneg) at=2.337333e-7
.meas tran s0_560 find v(x0.clkneg) at=2.340667e-7
.meas tran s0_561 find v(x0.clkneg) at=2.344000e-7
.meas tran s0_562 find v(x0.clkneg) at=2.347333e-7
.meas tran s0_563 find v(x0.clkneg) at=2.350667e-7
.meas tran s0_564 find v(x0.clkneg) at=2.354000e-7
.meas tran s0_565 find v(x0.clkneg) at=2.357333e-7
.meas tran s0_566 find v(x0.clkneg) at=2.360667e-7
.meas tran s0_567 find v(x0.clkneg) at=2.364000e-7
.meas tran s0_568 find v(x0.clkneg) at=2.367333e-7
.meas tran s0_569 find v(x0.clkneg) at=2.370667e-7
.meas tran s0_570 find v(x0.clkneg) at=2.374000e-7
.meas tran s0_571 find v(x0.clkneg) at=2.377333e-7
.meas tran s0_572 find v(x0.clkneg) at=2.380667e-7
.meas tran s0_573 find v(x0.clkneg) at=2.384000e-7
.meas tran s0_574 find v(x0.clkneg) at=2.387333e-7
.meas tran s0_575 find v(x0.clkneg) at=2.390667e-7
.meas tran s0_576 find v(x0.clkneg) at=2.394000e-7
.meas tran s0_577 find v(x0.clkneg) at=2.397333e-7
.meas tran s0_578 find v(x0.clkneg) at=2.400667e-7
.meas tran s0_579 find v(x0.clkneg) at=2.404000e-7
.meas tran s0_580 find v(x0.clkneg) at=2.407333e-7
.meas tran s0_581 find v(x0.clkneg) at=2.410667e-7
.meas tran s0_582 find v(x0.clkneg) at=2.414000e-7
.meas tran s0_583 find v(x0.clkneg) at=2.417333e-7
.meas tran s0_584 find v(x0.clkneg) at=2.420667e-7
.meas tran s0_585 find v(x0.clkneg) at=2.424000e-7
.meas tran s0_586 find v(x0.clkneg) at=2.427333e-7
.meas tran s0_587 find v(x0.clkneg) at=2.430667e-7
.meas tran s0_588 find v(x0.clkneg) at=2.434000e-7
.meas tran s0_589 find v(x0.clkneg) at=2.437333e-7
.meas tran s0_590 find v(x0.clkneg) at=2.440667e-7
.meas tran s0_591 find v(x0.clkneg) at=2.444000e-7
.meas tran s0_592 find v(x0.clkneg) at=2.447333e-7
.meas tran s0_593 find v(x0.clkneg) at=2.450667e-7
.meas tran s0_594 find v(x0.clkneg) at=2.454000e-7
.meas tran s0_595 find v(x0.clkneg) at=2.457333e-7
.meas tran s0_596 find v(x0.clkneg) at=2.460667e-7
.meas tran s0_597 find v(x0.clkneg) at=2.464000e-7
.meas tran s0_598 find v(x0.clkneg) at=2.467333e-7
.meas tran s0_599 find v(x0.clkneg) at=2.470667e-7
.meas tran s0_600 find v(x0.clkneg) at=2.474000e-7
.end
