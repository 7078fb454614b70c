* sram_cal_ctrl after routing, as kit standard cells on VDD and VSS
* Typed out by scripts/gen_ctrl_spice.py from flow/sram_cal_ctrl/sram_cal_ctrl_routed.v; edit neither.
.subckt sram_cal_ctrl cal_fail ce clk core_cal core_ce core_we ready rst_n we a0 a1 a2 a3 acode0 acode1 acode2 core_a0 core_a1 core_a2 core_a3 core_d0 core_d1 core_d2 core_d3 core_d4 core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 VDD VSS
x_091_ _082_ state_2 VDD VSS sg13g2_inv_1
x_092_ _083_ step_0 VDD VSS sg13g2_inv_1
x_093_ _084_ _082_ _083_ VDD VSS sg13g2_nor2_1
x_094_ _085_ net41 net40 VDD VSS sg13g2_and2_1
x_095_ _086_ net42 _085_ VDD VSS sg13g2_and2_1
x_096_ _087_ net32 net31 VDD VSS sg13g2_nor2b_1
x_097_ _088_ net34 net33 VDD VSS sg13g2_nor2b_2
x_098_ _089_ net23 net36 VDD VSS sg13g2_nor2_1
x_099_ _016_ net29 net37 VDD VSS sg13g2_and2_1
x_100_ _017_ _087_ _088_ _089_ _016_ VDD VSS sg13g2_nand4_1
x_101_ _018_ net25 net26 VDD VSS sg13g2_nand2b_1
x_102_ _019_ net27 net28 VDD VSS sg13g2_nand2b_1
x_103_ _020_ step_2 step_1 VDD VSS sg13g2_nor2b_2
x_104_ _021_ net35 net24 VDD VSS sg13g2_nand2_1
x_105_ _022_ net30 net22 _020_ _021_ VDD VSS sg13g2_or4_1
x_106_ _023_ _017_ _018_ _019_ _022_ VDD VSS sg13g2_or4_2
x_107_ _024_ net31 net32 VDD VSS sg13g2_nor2b_1
x_108_ _025_ net33 net34 VDD VSS sg13g2_nor2b_1
x_109_ _026_ net23 net36 VDD VSS sg13g2_and2_1
x_110_ _027_ net29 net37 VDD VSS sg13g2_nor2_1
x_111_ _028_ _024_ _025_ _026_ _027_ VDD VSS sg13g2_nand4_1
x_112_ _029_ net26 net25 VDD VSS sg13g2_nand2b_1
x_113_ _030_ net28 net27 VDD VSS sg13g2_nand2b_1
x_114_ _031_ net35 net24 VDD VSS sg13g2_nor2_1
x_115_ _032_ net30 net22 _020_ _031_ VDD VSS sg13g2_nand4_1
x_116_ _033_ _028_ _029_ _030_ _032_ VDD VSS sg13g2_or4_1
x_117_ _034_ _086_ _023_ _033_ VDD VSS sg13g2_nand3_1
x_118_ _035_ step_1 VDD VSS sg13g2_inv_1
x_119_ _036_ _017_ _018_ _019_ _022_ VDD VSS sg13g2_nor4_1
x_120_ _037_ step_2 _035_ _036_ VDD VSS sg13g2_nand3_1
x_121_ _038_ _034_ _037_ VDD VSS sg13g2_nand2_1
x_124_ _008_ _084_ _038_ net90 VDD VSS sg13g2_a21o_1
x_127_ _043_ _001_ net86 VDD VSS sg13g2_nor2_1
x_128_ _044_ cal_we _043_ VDD VSS sg13g2_nor2_1
x_129_ _045_ net86 _034_ _037_ VDD VSS sg13g2_nand3_1
x_130_ _007_ net86 _083_ _044_ _045_ VDD VSS sg13g2_a22oi_1
x_131_ _046_ _086_ _023_ _033_ VDD VSS sg13g2_and3_1
x_132_ _006_ net85 _046_ net108 VDD VSS sg13g2_a21o_1
x_133_ _047_ net109 _043_ VDD VSS sg13g2_nor2_1
x_134_ _005_ _084_ _038_ _047_ VDD VSS sg13g2_a21oi_1
x_135_ _048_ net87 VDD VSS sg13g2_inv_1
x_136_ _049_ step_2 _035_ step_0 _036_ VDD VSS sg13g2_nand4_1
x_137_ _050_ step_0 _086_ _023_ _033_ VDD VSS sg13g2_nand4_1
x_138_ _051_ net86 _049_ _050_ VDD VSS sg13g2_nand3_1
x_139_ _004_ cal_ce _048_ _051_ VDD VSS sg13g2_mux2_1
x_140_ _052_ net85 _034_ _037_ VDD VSS sg13g2_and3_1
x_141_ _053_ net87 net86 step_2 VDD VSS sg13g2_o21ai_1
x_142_ _054_ state_2 step_0 VDD VSS sg13g2_nand2_1
x_143_ _055_ _023_ _033_ _054_ VDD VSS sg13g2_a21oi_1
x_144_ _056_ _020_ _055_ VDD VSS sg13g2_nand2_1
x_145_ _003_ _052_ _053_ _056_ VDD VSS sg13g2_o21ai_1
x_146_ _057_ net91 cal_d_0 VDD VSS sg13g2_nor2b_1
x_147_ net64 net90 net20 _057_ VDD VSS sg13g2_a21o_1
x_148_ net50 net89 net6 _057_ VDD VSS sg13g2_a21o_1
x_149_ net45 net89 net2 VDD VSS sg13g2_and2_1
x_150_ net44 net90 net1 VDD VSS sg13g2_and2_1
x_151_ _058_ net91 cal_d_11 VDD VSS sg13g2_nor2b_1
x_152_ net65 net89 net21 _058_ VDD VSS sg13g2_a21o_1
x_153_ net61 net89 net17 _058_ VDD VSS sg13g2_a21o_1
x_154_ net60 net91 net16 _057_ VDD VSS sg13g2_a21o_1
x_156_ net59 net91 net15 _058_ VDD VSS sg13g2_a21o_1
x_157_ net51 net88 net7 _057_ VDD VSS sg13g2_a21o_1
x_158_ net55 net91 net11 _057_ VDD VSS sg13g2_a21o_1
x_159_ net52 net88 net8 _058_ VDD VSS sg13g2_a21o_1
x_160_ net53 net88 net9 _057_ VDD VSS sg13g2_a21o_1
x_161_ net58 net88 net14 _057_ VDD VSS sg13g2_a21o_1
x_162_ net63 net88 net19 _058_ VDD VSS sg13g2_a21o_1
x_163_ _000_ net87 _051_ VDD VSS sg13g2_nand2_1
x_164_ net57 net91 net13 _058_ VDD VSS sg13g2_a21o_1
x_165_ net47 net90 net4 VDD VSS sg13g2_and2_1
x_166_ net54 net91 net10 _058_ VDD VSS sg13g2_a21o_1
x_167_ net66 cal_we net39 net90 VDD VSS sg13g2_mux2_1
x_168_ net62 net91 net18 _057_ VDD VSS sg13g2_a21o_1
x_169_ net56 net89 net12 _058_ VDD VSS sg13g2_a21o_1
x_170_ net49 cal_ce net5 net88 VDD VSS sg13g2_mux2_1
x_171__100 net99 clknet_2_1__leaf_clk VDD VSS sg13g2_inv_1
x_171__101 net100 clknet_2_1__leaf_clk VDD VSS sg13g2_inv_1
x_171__102 net101 clknet_2_0__leaf_clk VDD VSS sg13g2_inv_1
x_171__103 net102 clknet_2_3__leaf_clk VDD VSS sg13g2_inv_1
x_171__104 net103 clknet_2_3__leaf_clk VDD VSS sg13g2_inv_1
x_171__105 net104 clknet_2_2__leaf_clk VDD VSS sg13g2_inv_1
x_171__106 net105 clknet_2_0__leaf_clk VDD VSS sg13g2_inv_1
x_171__107 net106 clknet_2_1__leaf_clk VDD VSS sg13g2_inv_1
x_171__108 net107 clknet_2_0__leaf_clk VDD VSS sg13g2_inv_1
x_171__94 net93 clknet_2_2__leaf_clk VDD VSS sg13g2_inv_1
x_171__95 net94 clknet_2_2__leaf_clk VDD VSS sg13g2_inv_1
x_171__96 net95 clknet_2_0__leaf_clk VDD VSS sg13g2_inv_1
x_171__97 net96 clknet_2_2__leaf_clk VDD VSS sg13g2_inv_1
x_171__98 net97 clknet_2_1__leaf_clk VDD VSS sg13g2_inv_1
x_171__99 net98 clknet_2_3__leaf_clk VDD VSS sg13g2_inv_1
x_172_ _060_ net87 net41 VDD VSS sg13g2_nand2_1
x_173_ _061_ step_2 _035_ _023_ _033_ VDD VSS sg13g2_a22oi_1
x_174_ _062_ _061_ net85 net40 VDD VSS sg13g2_nand3b_1
x_175_ _063_ net41 VDD VSS sg13g2_inv_1
x_176_ _064_ net42 VDD VSS sg13g2_inv_1
x_177_ _065_ _064_ net85 _085_ VDD VSS sg13g2_nand3_1
x_178_ _066_ _061_ _065_ VDD VSS sg13g2_nor2_1
x_179_ _015_ _082_ _060_ _062_ _063_ _066_ VDD VSS sg13g2_a221oi_1
x_180_ _067_ net87 state_2 net110 VDD VSS sg13g2_o21ai_1
x_181_ _068_ step_2 step_1 VDD VSS sg13g2_nor2_1
x_182_ _069_ _055_ _068_ VDD VSS sg13g2_nand2_1
x_183_ _014_ _052_ _067_ _069_ VDD VSS sg13g2_o21ai_1
x_184_ _070_ _061_ _085_ net85 VDD VSS sg13g2_nand3b_1
x_185_ _071_ net87 net86 _064_ VDD VSS sg13g2_nor3_1
x_186_ _013_ _064_ _070_ _071_ VDD VSS sg13g2_a21oi_1
x_187_ _072_ _054_ _046_ VDD VSS sg13g2_nor2_1
x_188_ _073_ net87 net86 step_1 VDD VSS sg13g2_o21ai_1
x_189_ _012_ _072_ _073_ _069_ VDD VSS sg13g2_o21ai_1
x_190_ _074_ net87 step_0 net86 VDD VSS sg13g2_a21oi_1
x_191_ _011_ _052_ _074_ VDD VSS sg13g2_nor2_1
x_192_ _075_ cal_d_11 _043_ VDD VSS sg13g2_nor2_1
x_193_ _076_ net85 _034_ _037_ VDD VSS sg13g2_nand3_1
x_194_ _010_ _055_ _068_ _075_ _076_ VDD VSS sg13g2_a22oi_1
x_195_ _077_ net40 _054_ _061_ VDD VSS sg13g2_nor3_1
x_196_ _078_ net42 _085_ VDD VSS sg13g2_nand2_1
x_197_ _079_ net85 _078_ VDD VSS sg13g2_nand2_1
x_198_ _080_ _043_ net40 VDD VSS sg13g2_nor2b_1
x_199_ _081_ _079_ _061_ _080_ VDD VSS sg13g2_o21ai_1
x_200_ _009_ _077_ _081_ VDD VSS sg13g2_nand2b_1
x_201_ net46 net90 net3 VDD VSS sg13g2_and2_1
xacode_0___DFFE_NN0P_ net40 net107 _009_ net38 VDD VSS sg13g2_dfrbpq_1
xacode_1___DFFE_NN0P_ net41 net106 _015_ net38 VDD VSS sg13g2_dfrbpq_1
xacode_2___DFFE_NN0P_ net42 net105 _013_ net38 VDD VSS sg13g2_dfrbpq_1
xcal_ce__DFFE_NN0P_ cal_ce net104 _004_ net92 VDD VSS sg13g2_dfrbpq_1
xcal_d_13___DFFE_NN0P_ cal_d_11 net103 _010_ net92 VDD VSS sg13g2_dfrbpq_1
xcal_d_14___DFFE_NN0P_ cal_d_0 net102 _014_ net92 VDD VSS sg13g2_dfrbpq_1
xcal_fail__DFFE_NN0P_ net43 net101 _006_ net92 VDD VSS sg13g2_dfrbpq_1
xcal_we__DFFE_NN0P_ cal_we net100 _007_ net38 VDD VSS sg13g2_dfrbpq_1
xclkbuf_0_clk clknet_0_clk clk VDD VSS sg13g2_buf_4
xclkbuf_2_0__f_clk clknet_2_0__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_2_1__f_clk clknet_2_1__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_2_2__f_clk clknet_2_2__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_2_3__f_clk clknet_2_3__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkload0 xclkload0_y_open clknet_2_3__leaf_clk VDD VSS sg13g2_inv_1
xcore_cal__DFFE_NN0P_ net48 net99 _005_ net38 VDD VSS sg13g2_dfrbpq_1
xhold109 net108 net43 VDD VSS sg13g2_dlygate4sd3_1
xhold110 net109 net48 VDD VSS sg13g2_dlygate4sd3_1
xhold111 net110 cal_d_0 VDD VSS sg13g2_dlygate4sd3_1
xinput10 net9 d12 VDD VSS sg13g2_buf_1
xinput11 net10 d13 VDD VSS sg13g2_buf_1
xinput12 net11 d14 VDD VSS sg13g2_buf_1
xinput13 net12 d15 VDD VSS sg13g2_buf_1
xinput14 net13 d1 VDD VSS sg13g2_buf_1
xinput15 net14 d2 VDD VSS sg13g2_buf_1
xinput16 net15 d3 VDD VSS sg13g2_buf_1
xinput17 net16 d4 VDD VSS sg13g2_buf_1
xinput18 net17 d5 VDD VSS sg13g2_buf_1
xinput19 net18 d6 VDD VSS sg13g2_buf_1
xinput2 net1 a0 VDD VSS sg13g2_buf_1
xinput20 net19 d7 VDD VSS sg13g2_buf_1
xinput21 net20 d8 VDD VSS sg13g2_buf_1
xinput22 net21 d9 VDD VSS sg13g2_buf_1
xinput23 net22 q0 VDD VSS sg13g2_buf_1
xinput24 net23 q10 VDD VSS sg13g2_buf_1
xinput25 net24 q11 VDD VSS sg13g2_buf_1
xinput26 net25 q12 VDD VSS sg13g2_buf_1
xinput27 net26 q13 VDD VSS sg13g2_buf_1
xinput28 net27 q14 VDD VSS sg13g2_buf_1
xinput29 net28 q15 VDD VSS sg13g2_buf_1
xinput3 net2 a1 VDD VSS sg13g2_buf_1
xinput30 net29 q1 VDD VSS sg13g2_buf_1
xinput31 net30 q2 VDD VSS sg13g2_buf_1
xinput32 net31 q3 VDD VSS sg13g2_buf_1
xinput33 net32 q4 VDD VSS sg13g2_buf_1
xinput34 net33 q5 VDD VSS sg13g2_buf_1
xinput35 net34 q6 VDD VSS sg13g2_buf_1
xinput36 net35 q7 VDD VSS sg13g2_buf_1
xinput37 net36 q8 VDD VSS sg13g2_buf_1
xinput38 net37 q9 VDD VSS sg13g2_buf_1
xinput39 net38 rst_n VDD VSS sg13g2_buf_1
xinput4 net3 a2 VDD VSS sg13g2_buf_1
xinput40 net39 we VDD VSS sg13g2_buf_1
xinput5 net4 a3 VDD VSS sg13g2_buf_1
xinput6 net5 ce VDD VSS sg13g2_buf_1
xinput7 net6 d0 VDD VSS sg13g2_buf_1
xinput8 net7 d10 VDD VSS sg13g2_buf_1
xinput9 net8 d11 VDD VSS sg13g2_buf_1
xoutput41 acode0 net40 VDD VSS sg13g2_buf_1
xoutput42 acode1 net41 VDD VSS sg13g2_buf_1
xoutput43 acode2 net42 VDD VSS sg13g2_buf_1
xoutput44 cal_fail net43 VDD VSS sg13g2_buf_1
xoutput45 core_a0 net44 VDD VSS sg13g2_buf_1
xoutput46 core_a1 net45 VDD VSS sg13g2_buf_1
xoutput47 core_a2 net46 VDD VSS sg13g2_buf_1
xoutput48 core_a3 net47 VDD VSS sg13g2_buf_1
xoutput49 core_cal net48 VDD VSS sg13g2_buf_1
xoutput50 core_ce net49 VDD VSS sg13g2_buf_1
xoutput51 core_d0 net50 VDD VSS sg13g2_buf_1
xoutput52 core_d10 net51 VDD VSS sg13g2_buf_1
xoutput53 core_d11 net52 VDD VSS sg13g2_buf_1
xoutput54 core_d12 net53 VDD VSS sg13g2_buf_1
xoutput55 core_d13 net54 VDD VSS sg13g2_buf_1
xoutput56 core_d14 net55 VDD VSS sg13g2_buf_1
xoutput57 core_d15 net56 VDD VSS sg13g2_buf_1
xoutput58 core_d1 net57 VDD VSS sg13g2_buf_1
xoutput59 core_d2 net58 VDD VSS sg13g2_buf_1
xoutput60 core_d3 net59 VDD VSS sg13g2_buf_1
xoutput61 core_d4 net60 VDD VSS sg13g2_buf_1
xoutput62 core_d5 net61 VDD VSS sg13g2_buf_1
xoutput63 core_d6 net62 VDD VSS sg13g2_buf_1
xoutput64 core_d7 net63 VDD VSS sg13g2_buf_1
xoutput65 core_d8 net64 VDD VSS sg13g2_buf_1
xoutput66 core_d9 net65 VDD VSS sg13g2_buf_1
xoutput67 core_we net66 VDD VSS sg13g2_buf_1
xoutput68 ready net90 VDD VSS sg13g2_buf_1
xplace86 net85 _084_ VDD VSS sg13g2_buf_1
xplace87 net86 state_2 VDD VSS sg13g2_buf_1
xplace88 net87 _001_ VDD VSS sg13g2_buf_1
xplace89 net88 net89 VDD VSS sg13g2_buf_1
xplace90 net89 net90 VDD VSS sg13g2_buf_1
xplace91 net90 net67 VDD VSS sg13g2_buf_1
xplace92 net91 net67 VDD VSS sg13g2_buf_1
xplace93 net92 net38 VDD VSS sg13g2_buf_1
xready__DFFE_NN0P_ net67 net98 _008_ net38 VDD VSS sg13g2_dfrbpq_1
xstate_0___DFF_NN1_ _001_ net97 net net38 VDD VSS sg13g2_dfrbpq_1
xstate_0___DFF_NN1__1 net VDD VSS sg13g2_tiehi
xstate_2___DFF_NN0_ state_2 net96 _000_ net92 VDD VSS sg13g2_dfrbpq_1
xstep_0___DFFE_NN0P_ step_0 net95 _011_ net92 VDD VSS sg13g2_dfrbpq_1
xstep_1___DFFE_NN0P_ step_1 net94 _012_ net92 VDD VSS sg13g2_dfrbpq_1
xstep_2___DFFE_NN0P_ step_2 net93 _003_ net92 VDD VSS sg13g2_dfrbpq_1
.ends sram_cal_ctrl
