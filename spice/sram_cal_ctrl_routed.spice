* sram_cal_ctrl after routing, as kit standard cells on VDD and VSS
* Typed out by scripts/gen_ctrl_spice.py from flow/sram_cal_ctrl/sram_cal_ctrl_routed.v; edit neither.
.subckt sram_cal_ctrl cal_fail ce clk core_cal core_ce core_we ready recal rst_n we a0 a1 a2 a3 acode0 acode1 acode2 core_a0 core_a1 core_a2 core_a3 core_d0 core_d1 core_d2 core_d3 core_d4 core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 VDD VSS
x_164_ _032_ net111 net112 VDD VSS sg13g2_nand2b_1
x_165_ _033_ net113 _032_ VDD VSS sg13g2_nor2_2
x_167_ _015_ saved_4 net32 net110 VDD VSS sg13g2_mux2_1
x_168_ _014_ saved_5 net33 net109 VDD VSS sg13g2_mux2_1
x_169_ _013_ saved_6 net34 net109 VDD VSS sg13g2_mux2_1
x_170_ _012_ saved_7 net35 net109 VDD VSS sg13g2_mux2_1
x_171_ _011_ saved_8 net36 net110 VDD VSS sg13g2_mux2_1
x_172_ _010_ saved_9 net37 net110 VDD VSS sg13g2_mux2_1
x_173_ _009_ saved_10 net23 net110 VDD VSS sg13g2_mux2_1
x_174_ _008_ saved_11 net24 net110 VDD VSS sg13g2_mux2_1
x_175_ _007_ saved_12 net25 _033_ VDD VSS sg13g2_mux2_1
x_176_ _006_ saved_13 net26 net110 VDD VSS sg13g2_mux2_1
x_177_ _005_ saved_14 net27 net110 VDD VSS sg13g2_mux2_1
x_178_ _035_ state_2 state_0 VDD VSS sg13g2_nor2b_1
x_179_ _036_ net112 _035_ VDD VSS sg13g2_nand2b_1
x_180_ _037_ net23 net24 VDD VSS sg13g2_nor2b_1
x_181_ _038_ net36 net37 VDD VSS sg13g2_nor2b_1
x_182_ _039_ net27 net31 VDD VSS sg13g2_nor2b_1
x_183_ _040_ net32 net26 VDD VSS sg13g2_nor2b_1
x_184_ _041_ _037_ _038_ _039_ _040_ VDD VSS sg13g2_nand4_1
x_185_ _042_ net22 net28 VDD VSS sg13g2_nand2b_1
x_186_ _043_ net30 net29 VDD VSS sg13g2_nand2b_1
x_187_ _044_ net34 VDD VSS sg13g2_inv_1
x_188_ _045_ step_2 step_1 VDD VSS sg13g2_nand2b_1
x_189_ _046_ net25 net35 VDD VSS sg13g2_nor2b_1
x_190_ _047_ net33 _044_ _045_ _046_ VDD VSS sg13g2_nand4_1
x_191_ _048_ _041_ _042_ _043_ _047_ VDD VSS sg13g2_nor4_1
x_192_ _049_ state_0 state_2 VDD VSS sg13g2_nor2_2
x_193_ _050_ step_1 step_2 step_0 VDD VSS sg13g2_nand3b_1
x_194_ _051_ _049_ _050_ VDD VSS sg13g2_nor2b_1
x_195_ _052_ net35 net25 VDD VSS sg13g2_nand2b_1
x_196_ _053_ net33 _044_ _045_ _052_ VDD VSS sg13g2_or4_1
x_197_ _054_ _053_ _051_ VDD VSS sg13g2_nor2b_1
x_198_ _055_ net24 net23 VDD VSS sg13g2_nor2b_1
x_199_ _056_ net37 net36 VDD VSS sg13g2_nor2b_1
x_200_ _057_ net31 net27 VDD VSS sg13g2_nor2b_1
x_201_ _058_ net26 net32 VDD VSS sg13g2_nor2b_1
x_202_ _059_ _055_ _056_ _057_ _058_ VDD VSS sg13g2_nand4_1
x_203_ _060_ net29 VDD VSS sg13g2_inv_1
x_204_ _061_ net28 VDD VSS sg13g2_inv_1
x_205_ _062_ _060_ net30 net22 _061_ VDD VSS sg13g2_nand4_1
x_206_ _063_ _059_ _062_ VDD VSS sg13g2_nor2_1
x_207_ _064_ net112 step_0 VDD VSS sg13g2_nand2b_1
x_208_ _065_ net42 net43 net41 VDD VSS sg13g2_and3_1
x_209_ _066_ net111 _064_ _065_ VDD VSS sg13g2_nor3_1
x_210_ _067_ _049_ _066_ VDD VSS sg13g2_nor2_1
x_211_ _068_ _048_ _051_ _054_ _063_ _067_ VDD VSS sg13g2_a221oi_1
x_212_ _069_ net41 _036_ _068_ VDD VSS sg13g2_o21ai_1
x_213_ _070_ net41 VDD VSS sg13g2_inv_1
x_214_ _071_ net42 _070_ _036_ VDD VSS sg13g2_nor3_1
x_215_ _072_ _068_ _071_ VDD VSS sg13g2_and2_1
x_216_ _004_ net42 _069_ _072_ VDD VSS sg13g2_a21o_1
x_217_ _073_ _041_ _042_ _043_ _047_ VDD VSS sg13g2_or4_1
x_218_ _074_ _059_ _062_ _053_ VDD VSS sg13g2_or3_1
x_219_ _075_ _073_ _074_ VDD VSS sg13g2_nand2_2
x_220_ _076_ net111 net113 VDD VSS sg13g2_nand2b_1
x_221_ _077_ _076_ _064_ VDD VSS sg13g2_nor2_1
x_222_ _078_ _077_ _065_ net44 VDD VSS sg13g2_a21oi_1
x_223_ _079_ _076_ _064_ VDD VSS sg13g2_or2_1
x_224_ _080_ _079_ _050_ net153 VDD VSS sg13g2_o21ai_1
x_225_ _003_ _075_ _078_ _080_ VDD VSS sg13g2_o21ai_1
x_227_ _082_ net114 VDD VSS sg13g2_inv_1
x_228_ _083_ recalibrating step_0 VDD VSS sg13g2_nor2b_1
x_229_ _084_ _065_ _083_ VDD VSS sg13g2_nand2_1
x_230_ _085_ _050_ _083_ VDD VSS sg13g2_nand2b_1
x_231_ _086_ _084_ _085_ _075_ VDD VSS sg13g2_mux2_1
x_232_ _087_ net114 net112 VDD VSS sg13g2_nor2_1
x_234_ _089_ recal_sampled VDD VSS sg13g2_inv_1
x_235_ _090_ net112 net111 VDD VSS sg13g2_nand2b_1
x_236_ _091_ recal_seen _089_ _090_ VDD VSS sg13g2_nor3_1
x_237_ _092_ _091_ VDD VSS sg13g2_inv_1
x_238_ _093_ net114 _092_ net113 VDD VSS sg13g2_a21oi_1
x_239_ _002_ _082_ net111 _086_ _087_ _093_ VDD VSS sg13g2_a221oi_1
x_240_ _094_ net43 VDD VSS sg13g2_inv_1
x_241_ _095_ net42 net41 _068_ VDD VSS sg13g2_nand3_1
x_242_ _001_ _094_ _095_ _049_ VDD VSS sg13g2_a21oi_1
x_244_ net47 net116 net3 VDD VSS sg13g2_and2_1
x_245_ net45 net119 net1 VDD VSS sg13g2_and2_1
x_246_ _097_ state_1 _035_ VDD VSS sg13g2_and2_1
x_248_ _099_ _045_ _097_ VDD VSS sg13g2_nor2_1
x_249_ _100_ saved_14 net108 _099_ VDD VSS sg13g2_a21oi_1
x_251_ _102_ net119 net11 VDD VSS sg13g2_nand2_1
x_252_ net56 net119 _100_ _102_ VDD VSS sg13g2_o21ai_1
x_253_ _103_ state_1 _035_ VDD VSS sg13g2_nand2_2
x_254_ _104_ _045_ _103_ VDD VSS sg13g2_nand2b_1
x_255_ _105_ saved_13 net107 _104_ VDD VSS sg13g2_o21ai_1
x_256_ _106_ net117 net10 VDD VSS sg13g2_nand2_1
x_257_ net55 net117 _105_ _106_ VDD VSS sg13g2_o21ai_1
x_258_ _107_ saved_12 net108 _099_ VDD VSS sg13g2_a21oi_1
x_259_ _108_ net116 net9 VDD VSS sg13g2_nand2_1
x_260_ net54 net116 _107_ _108_ VDD VSS sg13g2_o21ai_1
x_261_ _109_ saved_11 net107 _104_ VDD VSS sg13g2_o21ai_1
x_262_ _110_ net118 net8 VDD VSS sg13g2_nand2_1
x_263_ net53 net118 _109_ _110_ VDD VSS sg13g2_o21ai_1
x_265_ _112_ saved_10 net108 _099_ VDD VSS sg13g2_a21oi_1
x_266_ _113_ net119 net7 VDD VSS sg13g2_nand2_1
x_267_ net52 net118 _112_ _113_ VDD VSS sg13g2_o21ai_1
x_268_ _114_ saved_9 net107 _104_ VDD VSS sg13g2_o21ai_1
x_269_ _115_ net117 net21 VDD VSS sg13g2_nand2_1
x_270_ net66 net117 _114_ _115_ VDD VSS sg13g2_o21ai_1
x_271_ _116_ saved_8 net108 _099_ VDD VSS sg13g2_a21oi_1
x_272_ _117_ net119 net20 VDD VSS sg13g2_nand2_1
x_273_ net65 net118 _116_ _117_ VDD VSS sg13g2_o21ai_1
x_274_ _118_ saved_7 net107 _104_ VDD VSS sg13g2_o21ai_1
x_275_ _119_ net117 net19 VDD VSS sg13g2_nand2_1
x_276_ net64 net117 _118_ _119_ VDD VSS sg13g2_o21ai_1
x_277_ _120_ saved_6 net108 _099_ VDD VSS sg13g2_a21oi_1
x_278_ _121_ net116 net18 VDD VSS sg13g2_nand2_1
x_279_ net63 net116 _120_ _121_ VDD VSS sg13g2_o21ai_1
x_280_ _122_ saved_5 net107 _104_ VDD VSS sg13g2_o21ai_1
x_281_ _123_ net118 net17 VDD VSS sg13g2_nand2_1
x_282_ net62 net117 _122_ _123_ VDD VSS sg13g2_o21ai_1
x_283_ _124_ saved_4 net108 _099_ VDD VSS sg13g2_a21oi_1
x_284_ _125_ net119 net16 VDD VSS sg13g2_nand2_1
x_285_ net61 net118 _124_ _125_ VDD VSS sg13g2_o21ai_1
x_286_ _126_ saved_15 net107 _104_ VDD VSS sg13g2_o21ai_1
x_287_ _127_ net68 net12 VDD VSS sg13g2_nand2_1
x_288_ net57 net116 _126_ _127_ VDD VSS sg13g2_o21ai_1
x_289_ _128_ saved_3 net107 _104_ VDD VSS sg13g2_o21ai_1
x_290_ _129_ net118 net15 VDD VSS sg13g2_nand2_1
x_291_ net60 net117 _128_ _129_ VDD VSS sg13g2_o21ai_1
x_292_ _130_ saved_2 net108 _099_ VDD VSS sg13g2_a21oi_1
x_293_ _131_ net115 net14 VDD VSS sg13g2_nand2_1
x_294_ net59 net115 _130_ _131_ VDD VSS sg13g2_o21ai_1
x_295_ _132_ saved_1 net107 _104_ VDD VSS sg13g2_o21ai_1
x_296_ _133_ net115 net13 VDD VSS sg13g2_nand2_1
x_297_ net58 net115 _132_ _133_ VDD VSS sg13g2_o21ai_1
x_298_ _134_ saved_0 net108 _099_ VDD VSS sg13g2_a21oi_1
x_299_ _135_ net116 net6 VDD VSS sg13g2_nand2_1
x_300_ net51 net116 _134_ _135_ VDD VSS sg13g2_o21ai_1
x_301_ _136_ net40 VDD VSS sg13g2_inv_1
x_302_ _137_ _082_ _035_ _064_ VDD VSS sg13g2_nand3_1
x_303_ net67 _082_ _136_ _137_ VDD VSS sg13g2_o21ai_1
x_304_ net49 net114 _036_ VDD VSS sg13g2_nor2_1
x_305_ _138_ net5 VDD VSS sg13g2_inv_1
x_306_ _139_ net114 state_0 net112 VDD VSS sg13g2_nor3_1
x_307_ net50 net115 _138_ _139_ VDD VSS sg13g2_a21oi_1
x_308_ net48 net68 net4 VDD VSS sg13g2_and2_1
x_309__124 net124 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_309__125 net125 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_309__126 net126 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_309__127 net127 clknet_3_7__leaf_clk VDD VSS sg13g2_inv_1
x_309__128 net128 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_309__129 net129 clknet_3_7__leaf_clk VDD VSS sg13g2_inv_1
x_309__130 net130 clknet_3_0__leaf_clk VDD VSS sg13g2_inv_1
x_309__131 net131 clknet_3_0__leaf_clk VDD VSS sg13g2_inv_1
x_309__132 net132 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_309__133 net133 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_309__134 net134 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_309__135 net135 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_309__136 net136 clknet_3_0__leaf_clk VDD VSS sg13g2_inv_1
x_309__137 net137 clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
x_309__138 net138 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_309__139 net139 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_309__140 net140 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_309__141 net141 clknet_3_0__leaf_clk VDD VSS sg13g2_inv_1
x_309__142 net142 clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
x_309__143 net143 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_309__144 net144 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_309__145 net145 clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
x_309__146 net146 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_309__147 net147 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_309__148 net148 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_309__149 net149 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_309__150 net150 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_309__151 net151 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_309__152 net152 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_310_ _028_ saved_15 net28 net109 VDD VSS sg13g2_mux2_1
x_311_ _140_ recalibrating VDD VSS sg13g2_inv_1
x_312_ _141_ recalibrating _032_ VDD VSS sg13g2_nand2_1
x_313_ _027_ _140_ _092_ _141_ net113 VDD VSS sg13g2_a22oi_1
x_314_ _142_ net42 net43 net41 VDD VSS sg13g2_nand3_1
x_315_ _143_ step_1 _142_ _073_ VDD VSS sg13g2_mux2_1
x_316_ _144_ net113 _064_ net111 VDD VSS sg13g2_a21oi_1
x_317_ _145_ _079_ _143_ _144_ VDD VSS sg13g2_o21ai_1
x_318_ _146_ _079_ _074_ VDD VSS sg13g2_nor2_1
x_319_ _026_ step_2 _145_ _146_ VDD VSS sg13g2_a21o_1
x_320_ _147_ _142_ _050_ _075_ VDD VSS sg13g2_mux2_2
x_321_ _148_ net112 net111 VDD VSS sg13g2_nor2_1
x_322_ _149_ _049_ VDD VSS sg13g2_inv_1
x_323_ _150_ step_0 _148_ _149_ VDD VSS sg13g2_o21ai_1
x_324_ _025_ _144_ _147_ _150_ VDD VSS sg13g2_a21oi_1
x_325_ _151_ net112 net113 VDD VSS sg13g2_nor2b_1
x_326_ _152_ recal_seen VDD VSS sg13g2_inv_1
x_327_ _153_ _152_ recal_sampled _090_ VDD VSS sg13g2_a21oi_1
x_328_ _154_ state_0 _153_ VDD VSS sg13g2_nor2_1
x_329_ _024_ state_0 net111 _086_ _151_ _154_ VDD VSS sg13g2_a221oi_1
x_330_ _023_ _148_ _086_ _049_ VDD VSS sg13g2_a21o_1
x_331_ _155_ recalibrating _077_ VDD VSS sg13g2_nand2_1
x_332_ _156_ net113 _091_ VDD VSS sg13g2_nand2b_1
x_333_ _022_ _147_ _155_ _156_ VDD VSS sg13g2_o21ai_1
x_334_ _157_ _077_ _050_ _075_ VDD VSS sg13g2_and3_1
x_335_ _158_ _077_ _065_ VDD VSS sg13g2_nand2_1
x_336_ _159_ _075_ _158_ _144_ VDD VSS sg13g2_o21ai_1
x_337_ _021_ _157_ _159_ step_1 VDD VSS sg13g2_mux2_2
x_338_ _160_ net41 _036_ VDD VSS sg13g2_nor2_1
x_339_ _020_ net41 _160_ _068_ VDD VSS sg13g2_mux2_2
x_340_ _019_ saved_0 net22 net109 VDD VSS sg13g2_mux2_1
x_341_ _018_ saved_1 net29 net109 VDD VSS sg13g2_mux2_1
x_342_ _017_ saved_2 net30 net109 VDD VSS sg13g2_mux2_1
x_343_ _016_ saved_3 net31 net110 VDD VSS sg13g2_mux2_1
x_344_ net46 net119 net2 VDD VSS sg13g2_and2_1
xacode_0___DFFE_NN0P_ net41 net152 _020_ net123 VDD VSS sg13g2_dfrbpq_1
xacode_1___DFFE_NN0P_ net42 net151 _004_ net123 VDD VSS sg13g2_dfrbpq_1
xacode_2___DFFE_NN0P_ net43 net150 _001_ net123 VDD VSS sg13g2_dfrbpq_1
xcal_fail__DFFE_NN0P_ net44 net149 _003_ net123 VDD VSS sg13g2_dfrbpq_1
xclkbuf_0_clk clknet_0_clk clk VDD VSS sg13g2_buf_4
xclkbuf_3_0__f_clk clknet_3_0__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_1__f_clk clknet_3_1__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_2__f_clk clknet_3_2__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_3__f_clk clknet_3_3__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_4__f_clk clknet_3_4__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_5__f_clk clknet_3_5__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_6__f_clk clknet_3_6__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_7__f_clk clknet_3_7__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkload0 xclkload0_y_open clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
xclkload1 xclkload1_y_open clknet_3_7__leaf_clk VDD VSS sg13g2_inv_1
xhold153 net153 net44 VDD VSS sg13g2_dlygate4sd3_1
xinput1 net1 a0 VDD VSS sg13g2_buf_1
xinput10 net10 d13 VDD VSS sg13g2_buf_1
xinput11 net11 d14 VDD VSS sg13g2_buf_1
xinput12 net12 d15 VDD VSS sg13g2_buf_1
xinput13 net13 d1 VDD VSS sg13g2_buf_1
xinput14 net14 d2 VDD VSS sg13g2_buf_1
xinput15 net15 d3 VDD VSS sg13g2_buf_1
xinput16 net16 d4 VDD VSS sg13g2_buf_1
xinput17 net17 d5 VDD VSS sg13g2_buf_1
xinput18 net18 d6 VDD VSS sg13g2_buf_1
xinput19 net19 d7 VDD VSS sg13g2_buf_1
xinput2 net2 a1 VDD VSS sg13g2_buf_1
xinput20 net20 d8 VDD VSS sg13g2_buf_1
xinput21 net21 d9 VDD VSS sg13g2_buf_1
xinput22 net22 q0 VDD VSS sg13g2_buf_1
xinput23 net23 q10 VDD VSS sg13g2_buf_1
xinput24 net24 q11 VDD VSS sg13g2_buf_1
xinput25 net25 q12 VDD VSS sg13g2_buf_1
xinput26 net26 q13 VDD VSS sg13g2_buf_1
xinput27 net27 q14 VDD VSS sg13g2_buf_1
xinput28 net28 q15 VDD VSS sg13g2_buf_1
xinput29 net29 q1 VDD VSS sg13g2_buf_1
xinput3 net3 a2 VDD VSS sg13g2_buf_1
xinput30 net30 q2 VDD VSS sg13g2_buf_1
xinput31 net31 q3 VDD VSS sg13g2_buf_1
xinput32 net32 q4 VDD VSS sg13g2_buf_1
xinput33 net33 q5 VDD VSS sg13g2_buf_1
xinput34 net34 q6 VDD VSS sg13g2_buf_1
xinput35 net35 q7 VDD VSS sg13g2_buf_1
xinput36 net36 q8 VDD VSS sg13g2_buf_1
xinput37 net37 q9 VDD VSS sg13g2_buf_1
xinput38 net38 recal VDD VSS sg13g2_buf_1
xinput39 net39 rst_n VDD VSS sg13g2_buf_1
xinput4 net4 a3 VDD VSS sg13g2_buf_1
xinput40 net40 we VDD VSS sg13g2_buf_1
xinput5 net5 ce VDD VSS sg13g2_buf_1
xinput6 net6 d0 VDD VSS sg13g2_buf_1
xinput7 net7 d10 VDD VSS sg13g2_buf_1
xinput8 net8 d11 VDD VSS sg13g2_buf_1
xinput9 net9 d12 VDD VSS sg13g2_buf_1
xoutput41 acode0 net41 VDD VSS sg13g2_buf_1
xoutput42 acode1 net42 VDD VSS sg13g2_buf_1
xoutput43 acode2 net43 VDD VSS sg13g2_buf_1
xoutput44 cal_fail net44 VDD VSS sg13g2_buf_1
xoutput45 core_a0 net45 VDD VSS sg13g2_buf_1
xoutput46 core_a1 net46 VDD VSS sg13g2_buf_1
xoutput47 core_a2 net47 VDD VSS sg13g2_buf_1
xoutput48 core_a3 net48 VDD VSS sg13g2_buf_1
xoutput49 core_cal net49 VDD VSS sg13g2_buf_1
xoutput50 core_ce net50 VDD VSS sg13g2_buf_1
xoutput51 core_d0 net51 VDD VSS sg13g2_buf_1
xoutput52 core_d10 net52 VDD VSS sg13g2_buf_1
xoutput53 core_d11 net53 VDD VSS sg13g2_buf_1
xoutput54 core_d12 net54 VDD VSS sg13g2_buf_1
xoutput55 core_d13 net55 VDD VSS sg13g2_buf_1
xoutput56 core_d14 net56 VDD VSS sg13g2_buf_1
xoutput57 core_d15 net57 VDD VSS sg13g2_buf_1
xoutput58 core_d1 net58 VDD VSS sg13g2_buf_1
xoutput59 core_d2 net59 VDD VSS sg13g2_buf_1
xoutput60 core_d3 net60 VDD VSS sg13g2_buf_1
xoutput61 core_d4 net61 VDD VSS sg13g2_buf_1
xoutput62 core_d5 net62 VDD VSS sg13g2_buf_1
xoutput63 core_d6 net63 VDD VSS sg13g2_buf_1
xoutput64 core_d7 net64 VDD VSS sg13g2_buf_1
xoutput65 core_d8 net65 VDD VSS sg13g2_buf_1
xoutput66 core_d9 net66 VDD VSS sg13g2_buf_1
xoutput67 core_we net67 VDD VSS sg13g2_buf_1
xoutput68 ready net115 VDD VSS sg13g2_buf_1
xplace107 net107 _103_ VDD VSS sg13g2_buf_1
xplace108 net108 _097_ VDD VSS sg13g2_buf_1
xplace109 net109 _033_ VDD VSS sg13g2_buf_1
xplace110 net110 _033_ VDD VSS sg13g2_buf_1
xplace111 net111 state_2 VDD VSS sg13g2_buf_1
xplace112 net112 state_1 VDD VSS sg13g2_buf_1
xplace113 net113 state_0 VDD VSS sg13g2_buf_1
xplace114 net114 net68 VDD VSS sg13g2_buf_1
xplace115 net115 net68 VDD VSS sg13g2_buf_1
xplace116 net116 net68 VDD VSS sg13g2_buf_1
xplace117 net117 net118 VDD VSS sg13g2_buf_1
xplace118 net118 net119 VDD VSS sg13g2_buf_1
xplace119 net119 net68 VDD VSS sg13g2_buf_1
xplace120 net120 net122 VDD VSS sg13g2_buf_1
xplace121 net121 net122 VDD VSS sg13g2_buf_1
xplace122 net122 net39 VDD VSS sg13g2_buf_1
xplace123 net123 net39 VDD VSS sg13g2_buf_1
xready__DFFE_NN0P_ net68 net148 _002_ net122 VDD VSS sg13g2_dfrbpq_1
xrecal_sampled__DFF_PN0_ recal_sampled clknet_3_7__leaf_clk net38 net39 VDD VSS sg13g2_dfrbpq_1
xrecal_seen__DFF_NN0_ recal_seen net147 recal_sampled net123 VDD VSS sg13g2_dfrbpq_1
xrecalibrating__DFFE_NN0P_ recalibrating net146 _027_ net122 VDD VSS sg13g2_dfrbpq_1
xsaved_0___DFFE_NN0P_ saved_0 net145 _019_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_10___DFFE_NN0P_ saved_10 net144 _009_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_11___DFFE_NN0P_ saved_11 net143 _008_ net120 VDD VSS sg13g2_dfrbpq_1
xsaved_12___DFFE_NN0P_ saved_12 net142 _007_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_13___DFFE_NN0P_ saved_13 net141 _006_ net120 VDD VSS sg13g2_dfrbpq_1
xsaved_14___DFFE_NN0P_ saved_14 net140 _005_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_15___DFFE_NN0P_ saved_15 net139 _028_ net120 VDD VSS sg13g2_dfrbpq_1
xsaved_1___DFFE_NN0P_ saved_1 net138 _018_ net120 VDD VSS sg13g2_dfrbpq_1
xsaved_2___DFFE_NN0P_ saved_2 net137 _017_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_3___DFFE_NN0P_ saved_3 net136 _016_ net120 VDD VSS sg13g2_dfrbpq_1
xsaved_4___DFFE_NN0P_ saved_4 net135 _015_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_5___DFFE_NN0P_ saved_5 net134 _014_ net120 VDD VSS sg13g2_dfrbpq_1
xsaved_6___DFFE_NN0P_ saved_6 net133 _013_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_7___DFFE_NN0P_ saved_7 net132 _012_ net120 VDD VSS sg13g2_dfrbpq_1
xsaved_8___DFFE_NN0P_ saved_8 net131 _011_ net121 VDD VSS sg13g2_dfrbpq_1
xsaved_9___DFFE_NN0P_ saved_9 net130 _010_ net120 VDD VSS sg13g2_dfrbpq_1
xstate_0___DFFE_NN0P_ state_0 net129 _023_ net39 VDD VSS sg13g2_dfrbpq_1
xstate_1___DFFE_NN0P_ state_1 net128 _022_ net122 VDD VSS sg13g2_dfrbpq_1
xstate_2___DFFE_NN0P_ state_2 net127 _024_ net39 VDD VSS sg13g2_dfrbpq_1
xstep_0___DFFE_NN0P_ step_0 net126 _025_ net122 VDD VSS sg13g2_dfrbpq_1
xstep_1___DFFE_NN0P_ step_1 net125 _021_ net122 VDD VSS sg13g2_dfrbpq_1
xstep_2___DFFE_NN0P_ step_2 net124 _026_ net123 VDD VSS sg13g2_dfrbpq_1
.ends sram_cal_ctrl
