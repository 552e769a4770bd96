* sg13g2_dfrbp_1 threshold reference at nominal: D clk1_q0 CLK=1 D=0 RESET_B=1 ramped from 0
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
+ 1.200000e0 1.220000e-8 0.000000e0 1.825000e-8 0.000000e0 1.830000e-8 1.200000e0 2.443000e-7
+ 1.200000e0)
vd d 0 pwl(0.000000e0 0.000000e0 3.000000e-9 0.000000e0 3.050000e-9 1.200000e0 1.520000e-8 1.200000e0
+ 1.525000e-8 0.000000e0 4.130000e-8 0.000000e0 2.413000e-7 1.200000e0 2.443000e-7 1.200000e0)
vreset_b reset_b 0 pwl(0.000000e0 0.000000e0 6.050000e-9 0.000000e0 6.100000e-9 1.200000e0
+ 2.443000e-7 1.200000e0)

x0 q q_n clk d reset_b vdd vss sg13g2_dfrbp_1

.tran 3.333333e-10 2.443000e-7 0 1.666667e-10

.meas tran before find v(q) at=4.130000e-8
.meas tran after find v(q) at=2.428000e-7
.meas tran s0_0 find v(x0.db) at=4.130000e-8
.meas tran s0_1 find v(x0.db) at=4.163333e-8
.meas tran s0_2 find v(x0.db) at=4.196667e-8
.meas tran s0_3 find v(x0.db) at=4.230000e-8
.meas tran s0_4 find v(x0.db) at=4.263333e-8
.meas tran s0_5 find v(x0.db) at=4.296667e-8
.meas tran s0_6 find v(x0.db) at=4.330000e-8
.meas tran s0_7 find v(x0.db) at=4.363333e-8
.meas tran s0_8 find v(x0.db) at=4.396667e-8
.meas tran s0_9 find v(x0.db) at=4.430000e-8
.meas tran s0_10 find v(x0.db) at=4.463333e-8
.meas tran s0_11 find v(x0.db) at=4.496667e-8
.meas tran s0_12 find v(x0.db) at=4.530000e-8
.meas tran s0_13 find v(x0.db) at=4.563333e-8
.meas tran s0_14 find v(x0.db) at=4.596667e-8
.meas tran s0_15 find v(x0.db) at=4.630000e-8
.meas tran s0_16 find v(x0.db) at=4.663333e-8
.meas tran s0_17 find v(x0.db) at=4.696667e-8
.meas tran s0_18 find v(x0.db) at=4.730000e-8
.meas tran s0_19 find v(x0.db) at=4.763333e-8
.meas tran s0_20 find v(x0.db) at=4.796667e-8
.meas tran s0_21 find v(x0.db) at=4.830000e-8
.meas tran s0_22 find v(x0.db) at=4.863333e-8
.meas tran s0_23 find v(x0.db) at=4.896667e-8
.meas tran s0_24 find v(x0.db) at=4.930000e-8
.meas tran s0_25 find v(x0.db) at=4.963333e-8
.meas tran s0_26 find v(x0.db) at=4.996667e-8
.meas tran s0_27 find v(x0.db) at=5.030000e-8
.meas tran s0_28 find v(x0.db) at=5.063333e-8
.meas tran s0_29 find v(x0.db) at=5.096667e-8
.meas tran s0_30 find v(x0.db) at=5.130000e-8
.meas tran s0_31 find v(x0.db) at=5.163333e-8
.meas tran s0_32 find v(x0.db) at=5.196667e-8
.meas tran s0_33 find v(x0.db) at=5.230000e-8
.meas tran s0_34 find v(x0.db) at=5.263333e-8
.meas tran s0_35 find v(x0.db) at=5.296667e-8
.meas tran s0_36 find v(x0.db) at=5.330000e-8
.meas tran s0_37 find v(x0.db) at=5.363333e-8
.meas tran s0_38 find v(x0.db) at=5.396667e-8
.meas tran s0_39 find v(x0.db) at=5.430000e-8
.meas tran s0_40 find v(x0.db) at=5.463333e-8
.meas tran s0_41 find v(x0.db) at=5.496667e-8
.meas tran s0_42 find v(x0.db) at=5.530000e-8
.meas tran s0_43 find v(x0.db) at=5.563333e-8
.meas tran s0_44 find v(x0.db) at=5.596667e-8
.meas tran s0_45 find v(x0.db) at=5.630000e-8
.meas tran s0_46 find v(x0.db) at=5.663333e-8
.meas tran s0_47 find v(x0.db) at=5.696667e-8
.meas tran s0_48 find v(x0.db) at=5.730000e-8
.meas tran s0_49 find v(x0.db) at=5.763333e-8
.meas tran s0_50 find v(x0.db) at=5.796667e-8
.meas tran s0_51 find v(x0.db) at=5.830000e-8
.meas tran s0_52 find v(x0.db) at=5.863333e-8
.meas tran s0_53 find v(x0.db) at=5.896667e-8
.meas tran s0_54 find v(x0.db) at=5.930000e-8
.meas tran s0_55 find v(x0.db) at=5.963333e-8
.meas tran s0_56 find v(x0.db) at=5.996667e-8
.meas tran s0_57 find v(x0.db) at=6.030000e-8
.meas tran s0_58 find v(x0.db) at=6.063333e-8
.meas tran s0_59 find v(x0.db) at=6.096667e-8
.meas tran s0_60 find v(x0.db) at=6.130000e-8
.meas tran s0_61 find v(x0.db) at=6.163333e-8
.meas tran s0_62 find v(x0.db) at=6.196667e-8
.meas tran s0_63 find v(x0.db) at=6.230000e-8
.meas tran s0_64 find v(x0.db) at=6.263333e-8
.meas tran s0_65 find v(x0.db) at=6.296667e-8
.meas tran s0_66 find v(x0.db) at=6.330000e-8
.meas tran s0_67 find v(x0.db) at=6.363333e-8
.meas tran s0_68 find v(x0.db) at=6.396667e-8
.meas tran s0_69 find v(x0.db) at=6.430000e-8
.meas tran s0_70 find v(x0.db) at=6.463333e-8
.meas tran s0_71 find v(x0.db) at=6.496667e-8
.meas tran s0_72 find v(x0.db) at=6.530000e-8
.meas tran s0_73 find v(x0.db) at=6.563333e-8
.meas tran s0_74 find v(x0.db) at=6.596667e-8
.meas tran s0_75 find v(x0.db) at=6.630000e-8
.meas tran s0_76 find v(x0.db) at=6.663333e-8
.meas tran s0_77 find v(x0.db) at=6.696667e-8
.meas tran s0_78 find v(x0.db) at=6.730000e-8
.meas tran s0_79 find v(x0.db) at=6.763333e-8
.meas tran s0_80 find v(x0.db) at=6.796667e-8
.meas tran s0_81 find v(x0.db) at=6.830000e-8
.meas tran s0_82 find v(x0.db) at=6.863333e-8
.meas tran s0_83 find v(x0.db) at=6.896667e-8
.meas tran s0_84 find v(x0.db) at=6.930000e-8
.meas tran s0_85 find v(x0.db) at=6.963333e-8
.meas tran s0_86 find v(x0.db) at=6.996667e-8
.meas tran s0_87 find v(x0.db) at=7.030000e-8
.meas tran s0_88 find v(x0.db) at=7.063333e-8
.meas tran s0_89 find v(x0.db) at=7.096667e-8
.meas tran s0_90 find v(x0.db) at=7.130000e-8
.meas tran s0_91 find v(x0.db) at=7.163333e-8
.meas tran s0_92 find v(x0.db) at=7.196667e-8
.meas tran s0_93 find v(x0.db) at=7.230000e-8
.meas tran s0_94 find v(x0.db) at=7.263333e-8
.meas tran s0_95 find v(x0.db) at=7.296667e-8
.meas tran s0_96 find v(x0.db) at=7.330000e-8
.meas tran s0_97 find v(x0.db) at=7.363333e-8
.meas tran s0_98 find v(x0.db) at=7.396667e-8
.meas tran s0_99 find v(x0.db) at=7.430000e-8
.meas tran s0_100 find v(x0.db) at=7.463333e-8
.meas tran s0_101 find v(x0.db) at=7.496667e-8
.meas tran s0_102 find v(x0.db) at=7.530000e-8
.meas tran s0_103 find v(x0.db) at=7.563333e-8
.meas tran s0_104 find v(x0.db) at=7.596667e-8
.meas tran s0_105 find v(x0.db) at=7.630000e-8
.meas tran s0_106 find v(x0.db) at=7.663333e-8
.meas tran s0_107 find v(x0.db) at=7.696667e-8
.meas tran s0_108 find v(x0.db) at=7.730000e-8
.meas tran s0_109 find v(x0.db) at=7.763333e-8
.meas tran s0_110 find v(x0.db) at=7.796667e-8
.meas tran s0_111 find v(x0.db) at=7.830000e-8
.meas tran s0_112 find v(x0.db) at=7.863333e-8
.meas tran s0_113 find v(x0.db) at=7.896667e-8
.meas tran s0_114 find v(x0.db) at=7.930000e-8
.meas tran s0_115 find v(x0.db) at=7.963333e-8
.meas tran s0_116 find v(x0.db) at=7.996667e-8
.meas tran s0_117 find v(x0.db) at=8.030000e-8
.meas tran s0_118 find v(x0.db) at=8.063333e-8
.meas tran s0_119 find v(x0.db) at=8.096667e-8
.meas tran s0_120 find v(x0.db) at=8.130000e-8
.meas tran s0_121 find v(x0.db) at=8.163333e-8
.meas tran s0_122 find v(x0.db) at=8.196667e-8
.meas tran s0_123 find v(x0.db) at=8.230000e-8
.meas tran s0_124 find v(x0.db) at=8.263333e-8
.meas tran s0_125 find v(x0.db) at=8.296667e-8
.meas tran s0_126 find v(x0.db) at=8.330000e-8
.meas tran s0_127 find v(x0.db) at=8.363333e-8
.meas tran s0_128 find v(x0.db) at=8.396667e-8
.meas tran s0_129 find v(x0.db) at=8.430000e-8
.meas tran s0_130 find v(x0.db) at=8.463333e-8
.meas tran s0_131 find v(x0.db) at=8.496667e-8
.meas tran s0_132 find v(x0.db) at=8.530000e-8
.meas tran s0_133 find v(x0.db) at=8.563333e-8
.meas tran s0_134 find v(x0.db) at=8.596667e-8
.meas tran s0_135 find v(x0.db) at=8.630000e-8
.meas tran s0_136 find v(x0.db) at=8.663333e-8
.meas tran s0_137 find v(x0.db) at=8.696667e-8
.meas tran s0_138 find v(x0.db) at=8.730000e-8
.meas tran s0_139 find v(x0.db) at=8.763333e-8
.meas tran s0_140 find v(x0.db) at=8.796667e-8
.meas tran s0_141 find v(x0.db) at=8.830000e-8
.meas tran s0_142 find v(x0.db) at=8.863333e-8
.meas tran s0_143 find v(x0.db) at=8.896667e-8
.meas tran s0_144 find v(x0.db) at=8.930000e-8
.meas tran s0_145 find v(x0.db) at=8.963333e-8
.meas tran s0_146 find v(x0.db) at=8.996667e-8
.meas tran s0_147 find v(x0.db) at=9.030000e-8
.meas tran s0_148 find v(x0.db) at=9.063333e-8
.meas tran s0_149 find v(x0.db) at=9.096667e-8
.meas tran s0_150 find v(x0.db) at=9.130000e-8
.meas tran s0_151 find v(x0.db) at=9.163333e-8
.meas tran s0_152 find v(x0.db) at=9.196667e-8
.meas tran s0_153 find v(x0.db) at=9.230000e-8
.meas tran s0_154 find v(x0.db) at=9.263333e-8
.meas tran s0_155 find v(x0.db) at=9.296667e-8
.meas tran s0_156 find v(x0.db) at=9.330000e-8
.meas tran s0_157 find v(x0.db) at=9.363333e-8
.meas tran s0_158 find v(x0.db) at=9.396667e-8
.meas tran s0_159 find v(x0.db) at=9.430000e-8
.meas tran s0_160 find v(x0.db) at=9.463333e-8
.meas tran s0_161 find v(x0.db) at=9.496667e-8
.meas tran s0_162 find v(x0.db) at=9.530000e-8
.meas tran s0_163 find v(x0.db) at=9.563333e-8
.meas tran s0_164 find v(x0.db) at=9.596667e-8
.meas tran s0_165 find v(x0.db) at=9.630000e-8
.meas tran s0_166 find v(x0.db) at=9.663333e-8
.meas tran s0_167 find v(x0.db) at=9.696667e-8
.meas tran s0_168 find v(x0.db) at=9.730000e-8
.meas tran s0_169 find v(x0.db) at=9.763333e-8
.meas tran s0_170 find v(x0.db) at=9.796667e-8
.meas tran s0_171 find v(x0.db) at=9.830000e-8
.meas tran s0_172 find v(x0.db) at=9.863333e-8
.meas tran s0_173 find v(x0.db) at=9.896667e-8
.meas tran s0_174 find v(x0.db) at=9.930000e-8
.meas tran s0_175 find v(x0.db) at=9.963333e-8
.meas tran s0_176 find v(x0.db) at=9.996667e-8
.meas tran s0_177 find v(x0.db) at=1.003000e-7
.meas tran s0_178 find v(x0.db) at=1.006333e-7
.meas tran s0_179 find v(x0.db) at=1.009667e-7
.meas tran s0_180 find v(x0.db) at=1.013000e-7
.meas tran s0_181 find v(x0.db) at=1.016333e-7
.meas tran s0_182 find v(x0.db) at=1.019667e-7
.meas tran s0_183 find v(x0.db) at=1.023000e-7
.meas tran s0_184 find v(x0.db) at=1.026333e-7
.meas tran s0_185 find v(x0.db) at=1.029667e-7
.meas tran s0_186 find v(x0.db) at=1.033000e-7
.meas tran s0_187 find v(x0.db) at=1.036333e-7
.meas tran s0_188 find v(x0.db) at=1.039667e-7
.meas tran s0_189 find v(x0.db) at=1.043000e-7
.meas tran s0_190 find v(x0.db) at=1.046333e-7
.meas tran s0_191 find v(x0.db) at=1.049667e-7
.meas tran s0_192 find v(x0.db) at=1.053000e-7
.meas tran s0_193 find v(x0.db) at=1.056333e-7
.meas tran s0_194 find v(x0.db) at=1.059667e-7
.meas tran s0_195 find v(x0.db) at=1.063000e-7
.meas tran s0_196 find v(x0.db) at=1.066333e-7
.meas tran s0_197 find v(x0.db) at=1.069667e-7
.meas tran s0_198 find v(x0.db) at=1.073000e-7
.meas tran s0_199 find v(x0.db) at=1.076333e-7
.meas tran s0_200 find v(x0.db) at=1.079667e-7
.meas tran s0_201 find v(x0.db) at=1.083000e-7
.meas tran s0_202 find v(x0.db) at=1.086333e-7
.meas tran s0_203 find v(x0.db) at=1.089667e-7
.meas tran s0_204 find v(x0.db) at=1.093000e-7
.meas tran s0_205 find v(x0.db) at=1.096333e-7
.meas tran s0_206 find v(x0.db) at=1.099667e-7
.meas tran s0_207 find v(x0.db) at=1.103000e-7
.meas tran s0_208 find v(x0.db) at=1.106333e-7
.meas tran s0_209 find v(x0.db) at=1.109667e-7
.meas tran s0_210 find v(x0.db) at=1.113000e-7
.meas tran s0_211 find v(x0.db) at=1.116333e-7
.meas tran s0_212 find v(x0.db) at=1.119667e-7
.meas tran s0_213 find v(x0.db) at=1.123000e-7
.meas tran s0_214 find v(x0.db) at=1.126333e-7
.meas tran s0_215 find v(x0.db) at=1.129667e-7
.meas tran s0_216 find v(x0.db) at=1.133000e-7
.meas tran s0_217 find v(x0.db) at=1.136333e-7
.meas tran s0_218 find v(x0.db) at=1.139667e-7
.meas tran s0_219 find v(x0.db) at=1.143000e-7
.meas tran s0_220 find v(x0.db) at=1.146333e-7
.meas tran s0_221 find v(x0.db) at=1.149667e-7
.meas tran s0_222 find v(x0.db) at=1.153000e-7
.meas tran s0_223 find v(x0.db) at=1.156333e-7
.meas tran s0_224 find v(x0.db) at=1.159667e-7
.meas tran s0_225 find v(x0.db) at=1.163000e-7
.meas tran s0_226 find v(x0.db) at=1.166333e-7
.meas tran s0_227 find v(x0.db) at=1.169667e-7
.meas tran s0_228 find v(x0.db) at=1.173000e-7
.meas tran s0_229 find v(x0.db) at=1.176333e-7
.meas tran s0_230 find v(x0.db) at=1.179667e-7
.meas tran s0_231 find v(x0.db) at=1.183000e-7
.meas tran s0_232 find v(x0.db) at=1.186333e-7
.meas tran s0_233 find v(x0.db) at=1.189667e-7
.meas tran s0_234 find v(x0.db) at=1.193000e-7
.meas tran s0_235 find v(x0.db) at=1.196333e-7
.meas tran s0_236 find v(x0.db) at=1.199667e-7
.meas tran s0_237 find v(x0.db) at=1.203000e-7
.meas tran s0_238 find v(x0.db) at=1.206333e-7
.meas tran s0_239 find v(x0.db) at=1.209667e-7
.meas tran s0_240 find v(x0.db) at=1.213000e-7
.meas tran s0_241 find v(x0.db) at=1.216333e-7
.meas tran s0_242 find v(x0.db) at=1.219667e-7
.meas tran s0_243 find v(x0.db) at=1.223000e-7
.meas tran s0_244 find v(x0.db) at=1.226333e-7
.meas tran s0_245 find v(x0.db) at=1.229667e-7
.meas tran s0_246 find v(x0.db) at=1.233000e-7
.meas tran s0_247 find v(x0.db) at=1.236333e-7
.meas tran s0_248 find v(x0.db) at=1.239667e-7
.meas tran s0_249 find v(x0.db) at=1.243000e-7
.meas tran s0_250 find v(x0.db) at=1.246333e-7
.meas tran s0_251 find v(x0.db) at=1.249667e-7
.meas tran s0_252 find v(x0.db) at=1.253000e-7
.meas tran s0_253 find v(x0.db) at=1.256333e-7
.meas tran s0_254 find v(x0.db) at=1.259667e-7
.meas tran s0_255 find v(x0.db) at=1.263000e-7
.meas tran s0_256 find v(x0.db) at=1.266333e-7
.meas tran s0_257 find v(x0.db) at=1.269667e-7
.meas tran s0_258 find v(x0.db) at=1.273000e-7
.meas tran s0_259 find v(x0.db) at=1.276333e-7
.meas tran s0_260 find v(x0.db) at=1.279667e-7
.meas tran s0_261 find v(x0.db) at=1.283000e-7
.meas tran s0_262 find v(x0.db) at=1.286333e-7
.meas tran s0_263 find v(x0.db) at=1.289667e-7
.meas tran s0_264 find v(x0.db) at=1.293000e-7
.meas tran s0_265 find v(x0.db) at=1.296333e-7
.meas tran s0_266 find v(x0.db) at=1.299667e-7
.meas tran s0_267 find v(x0.db) at=1.303000e-7
.meas tran s0_268 find v(x0.db) at=1.306333e-7
.meas tran s0_269 find v(x0.db) at=1.309667e-7
.meas tran s0_270 find v(x0.db) at=1.313000e-7
.meas tran s0_271 find v(x0.db) at=1.316333e-7
.meas tran s0_272 find v(x0.db) at=1.319667e-7
.meas tran s0_273 find v(x0.db) at=1.323000e-7
.meas tran s0_274 find v(x0.db) at=1.326333e-7
.meas tran s0_275 find v(x0.db) at=1.329667e-7
.meas tran s0_276 find v(x0.db) at=1.333000e-7
.meas tran s0_277 find v(x0.db) at=1.336333e-7
.meas tran s0_278 find v(x0.db) at=1.339667e-7
.meas tran s0_279 find v(x0.db) at=1.343000e-7
.meas tran s0_280 find v(x0.db) at=1.346333e-7
.meas tran s0_281 find v(x0.db) at=1.349667e-7
.meas tran s0_282 find v(x0.db) at=1.353000e-7
.meas tran s0_283 find v(x0.db) at=1.356333e-7
.meas tran s0_284 find v(x0.db) at=1.359667e-7
.meas tran s0_285 find v(x0.db) at=1.363000e-7
.meas tran s0_286 find v(x0.db) at=1.366333e-7
.meas tran s0_287 find v(x0.db) at=1.369667e-7
.meas tran s0_288 find v(x0.db) at=1.373000e-7
.meas tran s0_289 find v(x0.db) at=1.376333e-7
.meas tran s0_290 find v(x0.db) at=1.379667e-7
.meas tran s0_291 find v(x0.db) at=1.383000e-7
.meas tran s0_292 find v(x0.db) at=1.386333e-7
.meas tran s0_293 find v(x0.db) at=1.389667e-7
.meas tran s0_294 find v(x0.db) at=1.393000e-7
.meas tran s0_295 find v(x0.db) at=1.396333e-7
.meas tran s0_296 find v(x0.db) at=1.399667e-7
.meas tran s0_297 find v(x0.db) at=1.403000e-7
.meas tran s0_298 find v(x0.db) at=1.406333e-7
.meas tran s0_299 find v(x0.db) at=1.409667e-7
.meas tran s0_300 find v(x0.db) at=1.413000e-7
.meas tran s0_301 find v(x0.db) at=1.416333e-7
.meas tran s0_302 find v(x0.db) at=1.419667e-7
.meas tran s0_303 find v(x0.db) at=1.423000e-7
.meas tran s0_304 find v(x0.db) at=1.426333e-7
.meas tran s0_305 find v(x0.db) at=1.429667e-7
.meas tran s0_306 find v(x0.db) at=1.433000e-7
.meas tran s0_307 find v(x0.db) at=1.436333e-7
.meas tran s0_308 find v(x0.db) at=1.439667e-7
.meas tran s0_309 find v(x0.db) at=1.443000e-7
.meas tran s0_310 find v(x0.db) at=1.446333e-7
.meas tran s0_311 find v(x0.db) at=1.449667e-7
.meas tran s0_312 find v(x0.db) at=1.453000e-7
.meas tran s0_313 find v(x0.db) at=1.456333e-7
.meas tran s0_314 find v(x0.db) at=1.459667e-7
.meas tran s0_315 find v(x0.db) at=1.463000e-7
.meas tran s0_316 find v(x0.db) at=1.466333e-7
.meas tran s0_317 find v(x0.db) at=1.469667e-7
.meas tran s0_318 find v(x0.db) at=1.473000e-7
.meas tran s0_319 find v(x0.db) at=1.476333e-7
.meas tran s0_320 find v(x0.db) at=1.479667e-7
.meas tran s0_321 find v(x0.db) at=1.483000e-7
.meas tran s0_322 find v(x0.db) at=1.486333e-7
.meas tran s0_323 find v(x0.db) at=1.489667e-7
.meas tran s0_324 find v(x0.db) at=1.493000e-7
.meas tran s0_325 find v(x0.db) at=1.496333e-7
.meas tran s0_326 find v(x0.db) at=1.499667e-7
.meas tran s0_327 find v(x0.db) at=1.503000e-7
.meas tran s0_328 find v(x0.db) at=1.506333e-7
.meas tran s0_329 find v(x0.db) at=1.509667e-7
.meas tran s0_330 find v(x0.db) at=1.513000e-7
.meas tran s0_331 find v(x0.db) at=1.516333e-7
.meas tran s0_332 find v(x0.db) at=1.519667e-7
.meas tran s0_333 find v(x0.db) at=1.523000e-7
.meas tran s0_334 find v(x0.db) at=1.526333e-7
.meas tran s0_335 find v(x0.db) at=1.529667e-7
.meas tran s0_336 find v(x0.db) at=1.533000e-7
.meas tran s0_337 find v(x0.db) at=1.536333e-7
.meas tran s0_338 find v(x0.db) at=1.539667e-7
.meas tran s0_339 find v(x0.db) at=1.543000e-7
.meas tran s0_340 find v(x0.db) at=1.546333e-7
.meas tran s0_341 find v(x0.db) at=1.549667e-7
.meas tran s0_342 find v(x0.db) at=1.553000e-7
.meas tran s0_343 find v(x0.db) at=1.556333e-7
.meas tran s0_344 find v(x0.db) at=1.559667e-7
.meas tran s0_345 find v(x0.db) at=1.563000e-7
.meas tran s0_346 find v(x0.db) at=1.566333e-7
.meas tran s0_347 find v(x0.db) at=1.569667e-7
.meas tran s0_348 find v(x0.db) at=1.573000e-7
.meas tran s0_349 find v(x0.db) at=1.576333e-7
.meas tran s0_350 find v(x0.db) at=1.579667e-7
.meas tran s0_351 find v(x0.db) at=1.583000e-7
.meas tran s0_352 find v(x0.db) at=1.586333e-7
.meas tran s0_353 find v(x0.db) at=1.589667e-7
.meas tran s0_354 find v(x0.db) at=1.593000e-7
.meas tran s0_355 find v(x0.db) at=1.596333e-7
.meas tran s0_356 find v(x0.db) at=1.599667e-7
.meas tran s0_357 find v(x0.db) at=1.603000e-7
.meas tran s0_358 find v(x0.db) at=1.606333e-7
.meas tran s0_359 find v(x0.db) at=1.609667e-7
.meas tran s0_360 find v(x0.db) at=1.613000e-7
.meas tran s0_361 find v(x0.db) at=1.616333e-7
.meas tran s0_362 find v(x0.db) at=1.619667e-7
.meas tran s0_363 find v(x0.db) at=1.623000e-7
.meas tran s0_364 find v(x0.db) at=1.626333e-7
.meas tran s0_365 find v(x0.db) at=1.629667e-7
.meas tran s0_366 find v(x0.db) at=1.633000e-7
.meas tran s0_367 find v(x0.db) at=1.636333e-7
.meas tran s0_368 find v(x0.db) at=1.639667e-7
.meas tran s0_369 find v(x0.db) at=1.643000e-7
.meas tran s0_370 find v(x0.db) at=1.646333e-7
.meas tran s0_371 find v(x0.db) at=1.649667e-7
.meas tran s0_372 find v(x0.db) at=1.653000e-7
.meas tran s0_373 find v(x0.db) at=1.656333e-7
.meas tran s0_374 find v(x0.db) at=1.659667e-7
.meas tran s0_375 find v(x0.db) at=1.663000e-7
.meas tran s0_376 find v(x0.db) at=1.666333e-7
.meas tran s0_377 find v(x0.db) at=1.669667e-7
.meas tran s0_378 find v(x0.db) at=1.673000e-7
.meas tran s0_379 find v(x0.db) at=1.676333e-7
.meas tran s0_380 find v(x0.db) at=1.679667e-7
.meas tran s0_381 find v(x0.db) at=1.683000e-7
.meas tran s0_382 find v(x0.db) at=1.686333e-7
.meas tran s0_383 find v(x0.db) at=1.689667e-7
.meas tran s0_384 find v(x0.db) at=1.693000e-7
.meas tran s0_385 find v(x0.db) at=1.696333e-7
.meas tran s0_386 find v(x0.db) at=1.699667e-7
.meas tran s0_387 find v(x0.db) at=1.703000e-7
.meas tran s0_388 find v(x0.db) at=1.706333e-7
.meas tran s0_389 find v(x0.db) at=1.709667e-7
.meas tran s0_390 find v(x0.db) at=1.713000e-7
.meas tran s0_391 find v(x0.db) at=1.716333e-7
.meas tran s0_392 find v(x0.db) at=1.719667e-7
.meas tran s0_393 find v(x0.db) at=1.723000e-7
.meas tran s0_394 find v(x0.db) at=1.726333e-7
.meas tran s0_395 find v(x0.db) at=1.729667e-7
.meas tran s0_396 find v(x0.db) at=1.733000e-7
.meas tran s0_397 find v(x0.db) at=1.736333e-7
.meas tran s0_398 find v(x0.db) at=1.739667e-7
.meas tran s0_399 find v(x0.db) at=1.743000e-7
.meas tran s0_400 find v(x0.db) at=1.746333e-7
.meas tran s0_401 find v(x0.db) at=1.749667e-7
.meas tran s0_402 find v(x0.db) at=1.753000e-7
.meas tran s0_403 find v(x0.db) at=1.756333e-7
.meas tran s0_404 find v(x0.db) at=1.759667e-7
.meas tran s0_405 find v(x0.db) at=1.763000e-7
.meas tran s0_406 find v(x0.db) at=1.766333e-7
.meas tran s0_407 find v(x0.db) at=1.769667e-7
.meas tran s0_408 find v(x0.db) at=1.773000e-7
.meas tran s0_409 find v(x0.db) at=1.776333e-7
.meas tran s0_410 find v(x0.db) at=1.779667e-7
.meas tran s0_411 find v(x0.db) at=1.783000e-7
.meas tran s0_412 find v(x0.db) at=1.786333e-7
.meas tran s0_413 find v(x0.db) at=1.789667e-7
.meas tran s0_414 find v(x0.db) at=1.793000e-7
.meas tran s0_415 find v(x0.db) at=1.796333e-7
.meas tran s0_416 find v(x0.db) at=1.799667e-7
.meas tran s0_417 find v(x0.db) at=1.803000e-7
.meas tran s0_418 find v(x0.db) at=1.806333e-7
.meas tran s0_419 find v(x0.db) at=1.809667e-7
.meas tran s0_420 find v(x0.db) at=1.813000e-7
.meas tran s0_421 find v(x0.db) at=1.816333e-7
.meas tran s0_422 find v(x0.db) at=1.819667e-7
.meas tran s0_423 find v(x0.db) at=1.823000e-7
.meas tran s0_424 find v(x0.db) at=1.826333e-7
.meas tran s0_425 find v(x0.db) at=1.829667e-7
.meas tran s0_426 find v(x0.db) at=1.833000e-7
.meas tran s0_427 find v(x0.db) at=1.836333e-7
.meas tran s0_428 find v(x0.db) at=1.839667e-7
.meas tran s0_429 find v(x0.db) at=1.843000e-7
.meas tran s0_430 find v(x0.db) at=1.846333e-7
.meas tran s0_431 find v(x0.db) at=1.849667e-7
.meas tran s0_432 find v(x0.db) at=1.853000e-7
.meas tran s0_433 find v(x0.db) at=1.856333e-7
.meas tran s0_434 find v(x0.db) at=1.859667e-7
.meas tran s0_435 find v(x0.db) at=1.863000e-7
.meas tran s0_436 find v(x0.db) at=1.866333e-7
.meas tran s0_437 find v(x0.db) at=1.869667e-7
.meas tran s0_438 find v(x0.db) at=1.873000e-7
.meas tran s0_439 find v(x0.db) at=1.876333e-7
.meas tran s0_440 find v(x0.db) at=1.879667e-7
.meas tran s0_441 find v(x0.db) at=1.883000e-7
.meas tran s0_442 find v(x0.db) at=1.886333e-7
.meas tran s0_443 find v(x0.db) at=1.889667e-7
.meas tran s0_444 find v(x0.db) at=1.893000e-7
.meas tran s0_445 find v(x0.db) at=1.896333e-7
.meas tran s0_446 find v(x0.db) at=1.899667e-7
.meas tran s0_447 find v(x0.db) at=1.903000e-7
.meas tran s0_448 find v(x0.db) at=1.906333e-7
.meas tran s0_449 find v(x0.db) at=1.909667e-7
.meas tran s0_450 find v(x0.db) at=1.913000e-7
.meas tran s0_451 find v(x0.db) at=1.916333e-7
.meas tran s0_452 find v(x0.db) at=1.919667e-7
.meas tran s0_453 find v(x0.db) at=1.923000e-7
.meas tran s0_454 find v(x0.db) at=1.926333e-7
.meas tran s0_455 find v(x0.db) at=1.929667e-7
.meas tran s0_456 find v(x0.db) at=1.933000e-7
.meas tran s0_457 find v(x0.db) at=1.936333e-7
.meas tran s0_458 find v(x0.db) at=1.939667e-7
.meas tran s0_459 find v(x0.db) at=1.943000e-7
.meas tran s0_460 find v(x0.db) at=1.946333e-7
.meas tran s0_461 find v(x0.db) at=1.949667e-7
.meas tran s0_462 find v(x0.db) at=1.953000e-7
.meas tran s0_463 find v(x0.db) at=1.956333e-7
.meas tran s0_464 find v(x0.db) at=1.959667e-7
.meas tran s0_465 find v(x0.db) at=1.963000e-7
.meas tran s0_466 find v(x0.db) at=1.966333e-7
.meas tran s0_467 find v(x0.db) at=1.969667e-7
.meas tran s0_468 find v(x0.db) at=1.973000e-7
.meas tran s0_469 find v(x0.db) at=1.976333e-7
.meas tran s0_470 find v(x0.db) at=1.979667e-7
.meas tran s0_471 find v(x0.db) at=1.983000e-7
.meas tran s0_472 find v(x0.db) at=1.986333e-7
.meas tran s0_473 find v(x0.db) at=1.989667e-7
.meas tran s0_474 find v(x0.db) at=1.993000e-7
.meas tran s0_475 find v(x0.db) at=1.996333e-7
.meas tran s0_476 find v(x0.db) at=1.999667e-7
.meas tran s0_477 find v(x0.db) at=2.003000e-7
.meas tran s0_478 find v(x0.db) at=2.006333e-7
.meas tran s0_479 find v(x0.db) at=2.009667e-7
.meas tran s0_480 find v(x0.db) at=2.013000e-7
.meas tran s0_481 find v(x0.db) at=2.016333e-7
.meas tran s0_482 find v(x0.db) at=2.019667e-7
.meas tran s0_483 find v(x0.db) at=2.023000e-7
.meas tran s0_484 find v(x0.db) at=2.026333e-7
.meas tran s0_485 find v(x0.db) at=2.029667e-7
.meas tran s0_486 find v(x0.db) at=2.033000e-7
.meas tran s0_487 find v(x0.db) at=2.036333e-7
.meas tran s0_488 find v(x0.db) at=2.039667e-7
.meas tran s0_489 find v(x0.db) at=2.043000e-7
.meas tran s0_490 find v(x0.db) at=2.046333e-7
.meas tran s0_491 find v(x0.db) at=2.049667e-7
.meas tran s0_492 find v(x0.db) at=2.053000e-7
.meas tran s0_493 find v(x0.db) at=2.056333e-7
.meas tran s0_494 find v(x0.db) at=2.059667e-7
.meas tran s0_495 find v(x0.db) at=2.063000e-7
.meas tran s0_496 find v(x0.db) at=2.066333e-7
.meas tran s0_497 find v(x0.db) at=2.069667e-7
.meas tran s0_498 find v(x0.db) at=2.073000e-7
.meas tran s0_499 find v(x0.db) at=2.076333e-7
.meas tran s0_500 find v(x0.db) at=2.079667e-7
.meas tran s0_501 find v(x0.db) at=2.083000e-7
.meas tran s0_502 find v(x0.db) at=2.086333e-7
.meas tran s0_503 find v(x0.db) at=2.089667e-7
.meas tran s0_504 find v(x0.db) at=2.093000e-7
.meas tran s0_505 find v(x0.db) at=2.096333e-7
.meas tran s0_506 find v(x0.db) at=2.099667e-7
.meas tran s0_507 find v(x0.db) at=2.103000e-7
.meas tran s0_508 find v(x0.db) at=2.106333e-7
.meas tran s0_509 find v(x0.db) at=2.109667e-7
.meas tran s0_510 find v(x0.db) at=2.113000e-7
.meas tran s0_511 find v(x0.db) at=2.116333e-7
.meas tran s0_512 find v(x0.db) at=2.119667e-7
.meas tran s0_513 find v(x0.db) at=2.123000e-7
.meas tran s0_514 find v(x0.db) at=2.126333e-7
.meas tran s0_515 find v(x0.db) at=2.129667e-7
.meas tran s0_516 find v(x0.db) at=2.133000e-7
.meas tran s0_517 find v(x0.db) at=2.136333e-7
.meas tran s0_518 find v(x0.db) at=2.139667e-7
.meas tran s0_519 find v(x0.db) at=2.143000e-7
.meas tran s0_520 find v(x0.db) at=2.146333e-7
.meas tran s0_521 find v(x0.db) at=2.149667e-7
.meas tran s0_522 find v(x0.db) at=2.153000e-7
.meas tran s0_523 find v(x0.db) at=2.156333e-7
.meas tran s0_524 find v(x0.db) at=2.159667e-7
.meas tran s0_525 find v(x0.db) at=2.163000e-7
.meas tran s0_526 find v(x0.db) at=2.166333e-7
.meas tran s0_527 find v(x0.db) at=2.169667e-7
.meas tran s0_528 find v(x0.db) at=2.173000e-7
.meas tran s0_529 find v(x0.db) at=2.176333e-7
.meas tran s0_530 find v(x0.db) at=2.179667e-7
.meas tran s0_531 find v(x0.db) at=2.183000e-7
.meas tran s0_532 find v(x0.db) at=2.186333e-7
.meas tran s0_533 find v(x0.db) at=2.189667e-7
.meas tran s0_534 find v(x0.db) at=2.193000e-7
.meas tran s0_535 find v(x0.db) at=2.196333e-7
.meas tran s0_536 find v(x0.db) at=2.199667e-7
.meas tran s0_537 find v(x0.db) at=2.203000e-7
.meas tran s0_538 find v(x0.db) at=2.206333e-7
.meas tran s0_539 find v(x0.db) at=2.209667e-7
.meas tran s0_540 find v(x0.db) at=2.213000e-7
.meas tran s0_541 find v(x0.db) at=2.216333e-7
.meas tran s0_542 find v(x0.db) at=2.219667e-7
.meas tran s0_543 find v(x0.db) at=2.223000e-7
.meas tran s0_544 find v(x0.db) at=2.226333e-7
.meas tran s0_545 find v(x0.db) at=2.229667e-7
.meas tran s0_546 find v(x0.db) at=2.233000e-7
.meas tran s0_547 find v(x0.db) at=2.236333e-7
.meas tran s0_548 find v(x0.db) at=2.239667e-7
.meas tran s0_549 find v(x0.db) at=2.243000e-7
.meas tran s0_550 find v(x0.db) at=2.246333e-7
.meas tran s0_551 find v(x0.db) at=2.249667e-7
.meas tran s0_552 find v(x0.db) at=2.253000e-7
.meas tran s0_553 find v(x0.db) at=2.256333e-7
.meas tran s0_554 find v(x0.db) at=2.259667e-7
.meas tran s0_555 find v(x0.db) at=2.263000e-7
.meas tran s0_556 find v(x0.db) at=2.266333e-7
.meas tran s0_557 find v(x0.db) at=2.269667e-7
.meas tran s0_558 find v(x0.db) at=2.273000e-7
.meas tran s0_559 find v(x0.db) at=2.276333e-7
.meas tran s0_560 find v(x0.db) at=2.279667e-7
.meas tran s0_561 find v(x0.db) at=2.283000e-7
.meas tran s0_562 find v(x0.db) at=2.286333e-7
.meas tran s0_563 find v(x0.db) at=2.289667e-7
.meas tran s0_564 find v(x0.db) at=2.293000e-7
.meas tran s0_565 find v(x0.db) at=2.296333e-7
.meas tran s0_566 find v(x0.db) at=2.299667e-7
.meas tran s0_567 find v(x0.db) at=2.303000e-7
.meas tran s0_568 find v(x0.db) at=2.306333e-7
.meas tran s0_569 find v(x0.db) at=2.309667e-7
.meas tran s0_570 find v(x0.db) at=2.313000e-7
.meas tran s0_571 find v(x0.db) at=2.316333e-7
.meas tran s0_572 find v(x0.db) at=2.319667e-7
.meas tran s0_573 find v(x0.db) at=2.323000e-7
.meas tran s0_574 find v(x0.db) at=2.326333e-7
.meas tran s0_575 find v(x0.db) at=2.329667e-7
.meas tran s0_576 find v(x0.db) at=2.333000e-7
.meas tran s0_577 find v(x0.db) at=2.336333e-7
.meas tran s0_578 find v(x0.db) at=2.339667e-7
.meas tran s0_579 find v(x0.db) at=2.343000e-7
.meas tran s0_580 find v(x0.db) at=2.346333e-7
.meas tran s0_581 find v(x0.db) at=2.349667e-7
.meas tran s0_582 find v(x0.db) at=2.353000e-7
.meas tran s0_583 find v(x0.db) at=2.356333e-7
.meas tran s0_584 find v(x0.db) at=2.359667e-7
.meas tran s0_585 find v(x0.db) at=2.363000e-7
.meas tran s0_586 find v(x0.db) at=2.366333e-7
.meas tran s0_587 find v(x0.db) at=2.369667e-7
.meas tran s0_588 find v(x0.db) at=2.373000e-7
.meas tran s0_589 find v(x0.db) at=2.376333e-7
.meas tran s0_590 find v(x0.db) at=2.379667e-7
.meas tran s0_591 find v(x0.db) at=2.383000e-7
.meas tran s0_592 find v(x0.db) at=2.386333e-7
.meas tran s0_593 find v(x0.db) at=2.389667e-7
.meas tran s0_594 find v(x0.db) at=2.393000e-7
.meas tran s0_595 find v(x0.db) at=2.396333e-7
.meas tran s0_596 find v(x0.db) at=2.399667e-7
.meas tran s0_597 find v(x0.db) at=2.403000e-7
.meas tran s0_598 find v(x0.db) at=2.406333e-7
.meas tran s0_599 find v(x0.db) at=2.409667e-7
.meas tran s0_600 find v(x0.db) at=2.413000e-7
.end
