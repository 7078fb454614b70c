* sram_cal_ctrl after routing, as kit standard cells on VDD and VSS
* Typed out by scripts/gen_ctrl_spice.py from flow/sram_cal_ctrl/sram_cal_ctrl_routed.v; edit neither.
.subckt sram_cal_ctrl cal_fail ce clk core_cal core_ce core_ret core_we ready recal ret rst_n we a0 a1 a2 a3 acode0 acode1 acode2 core_a0 core_a1 core_a2 core_a3 core_d0 core_d1 core_d2 core_d3 core_d4 core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 VDD VSS
x_178_ _032_ ret_sampled state_2 VDD VSS sg13g2_or2_1
x_179_ _033_ net115 _032_ VDD VSS sg13g2_nor2_1
x_180_ _034_ net114 _033_ VDD VSS sg13g2_nand2_2
x_182_ _015_ net25 saved_12 net110 VDD VSS sg13g2_mux2_1
x_183_ _014_ net26 saved_13 net110 VDD VSS sg13g2_mux2_1
x_184_ _013_ net27 saved_14 net110 VDD VSS sg13g2_mux2_1
x_185_ _036_ step_1 VDD VSS sg13g2_inv_1
x_186_ _037_ step_2 VDD VSS sg13g2_inv_1
x_187_ _038_ net31 net32 VDD VSS sg13g2_nand2b_1
x_188_ _039_ net29 net30 VDD VSS sg13g2_nand2b_1
x_189_ _040_ net35 net37 VDD VSS sg13g2_or2_1
x_190_ _041_ net25 net34 VDD VSS sg13g2_nand2_1
x_191_ _042_ _038_ _039_ _040_ _041_ VDD VSS sg13g2_nor4_1
x_192_ _043_ net24 net36 VDD VSS sg13g2_nor2b_1
x_193_ _044_ net28 net23 VDD VSS sg13g2_nor2b_1
x_194_ _045_ step_2 step_1 VDD VSS sg13g2_nand2b_2
x_195_ _046_ net27 net22 VDD VSS sg13g2_nand2_1
x_196_ _047_ net26 net33 _045_ _046_ VDD VSS sg13g2_nor4_2
x_197_ _048_ _042_ _043_ _044_ _047_ VDD VSS sg13g2_nand4_1
x_198_ _049_ net32 net31 VDD VSS sg13g2_nand2b_1
x_199_ _050_ net30 net29 VDD VSS sg13g2_nand2b_1
x_200_ _051_ net35 net37 VDD VSS sg13g2_nand2_1
x_201_ _052_ net25 net34 VDD VSS sg13g2_or2_1
x_202_ _053_ _049_ _050_ _051_ _052_ VDD VSS sg13g2_nor4_1
x_203_ _054_ net36 net24 VDD VSS sg13g2_nor2b_1
x_204_ _055_ net23 net28 VDD VSS sg13g2_nor2b_1
x_205_ _056_ net27 net22 VDD VSS sg13g2_nor2_1
x_206_ _057_ net26 net33 _045_ _056_ VDD VSS sg13g2_and4_1
x_207_ _058_ _053_ _054_ _055_ _057_ VDD VSS sg13g2_nand4_1
x_208_ _059_ _048_ _058_ VDD VSS sg13g2_nand2_1
x_209_ _060_ state_2 state_0 VDD VSS sg13g2_nand2b_1
x_210_ _061_ net114 _060_ VDD VSS sg13g2_nor2_1
x_211_ _062_ state_1 state_0 VDD VSS sg13g2_nand2_1
x_212_ _063_ _032_ _062_ VDD VSS sg13g2_nor2b_1
x_213_ _064_ step_0 _063_ VDD VSS sg13g2_and2_1
x_214_ _065_ _061_ _064_ VDD VSS sg13g2_and2_1
x_215_ _066_ _037_ _059_ _065_ VDD VSS sg13g2_nand3_1
x_216_ _067_ net114 step_0 VDD VSS sg13g2_nand2b_1
x_217_ _068_ net115 _067_ _032_ VDD VSS sg13g2_a21oi_1
x_218_ _069_ step_1 _068_ VDD VSS sg13g2_and2_1
x_219_ _070_ _036_ step_2 step_0 VDD VSS sg13g2_and3_1
x_220_ _071_ _048_ _058_ _070_ VDD VSS sg13g2_a21o_2
x_221_ _072_ net42 net43 net44 VDD VSS sg13g2_nand3_1
x_222_ _073_ _048_ _058_ _072_ VDD VSS sg13g2_nand3_1
x_223_ _074_ step_0 _061_ _071_ _073_ VDD VSS sg13g2_nand4_1
x_224_ _012_ _036_ _066_ _069_ _074_ VDD VSS sg13g2_a22oi_1
x_225_ _075_ _036_ step_2 step_0 VDD VSS sg13g2_nand3_1
x_226_ _076_ _061_ _075_ VDD VSS sg13g2_nand2_1
x_227_ _077_ _048_ _058_ _076_ VDD VSS sg13g2_a21oi_1
x_228_ _078_ _061_ _048_ _058_ _072_ VDD VSS sg13g2_and4_1
x_229_ _079_ _077_ _078_ VDD VSS sg13g2_or2_1
x_230_ _080_ recalibrating VDD VSS sg13g2_inv_1
x_231_ _081_ _080_ _060_ VDD VSS sg13g2_or2_1
x_232_ _082_ net115 state_2 VDD VSS sg13g2_nand2b_1
x_233_ _083_ _081_ _082_ net114 VDD VSS sg13g2_a21oi_1
x_234_ _084_ net114 state_2 VDD VSS sg13g2_nand2b_1
x_235_ _085_ recal_seen recal_sampled VDD VSS sg13g2_nor2b_1
x_236_ _086_ state_0 recal_pending _084_ _085_ VDD VSS sg13g2_nor4_1
x_237_ _087_ state_1 step_0 _060_ VDD VSS sg13g2_nor3_1
x_238_ _088_ ret_sampled _086_ _087_ VDD VSS sg13g2_nor3_1
x_239_ _089_ _083_ _088_ VDD VSS sg13g2_nand2_1
x_240_ _090_ net114 ret_sampled VDD VSS sg13g2_nand2_1
x_241_ _011_ _079_ _089_ _090_ VDD VSS sg13g2_o21ai_1
x_242_ _091_ _071_ _064_ net42 VDD VSS sg13g2_a21oi_1
x_243_ _092_ net43 net44 VDD VSS sg13g2_nand2_1
x_244_ _093_ net42 _092_ _071_ _064_ VDD VSS sg13g2_and4_1
x_245_ _010_ _033_ _091_ _093_ VDD VSS sg13g2_nor3_2
x_246_ _094_ net42 _068_ VDD VSS sg13g2_and2_1
x_247_ _095_ _071_ _094_ net43 VDD VSS sg13g2_a21oi_1
x_248_ _096_ net44 VDD VSS sg13g2_inv_1
x_249_ _097_ net43 _096_ _094_ VDD VSS sg13g2_and3_1
x_250_ _098_ _071_ _097_ _033_ VDD VSS sg13g2_a21oi_1
x_251_ _009_ _095_ _098_ VDD VSS sg13g2_nor2b_1
x_252_ _099_ _077_ _078_ VDD VSS sg13g2_nor2_1
x_253_ _100_ net114 recalibrating VDD VSS sg13g2_nand2b_1
x_254_ _101_ net115 _100_ state_2 VDD VSS sg13g2_a21oi_1
x_255_ _102_ _101_ _088_ VDD VSS sg13g2_nor2b_1
x_256_ _103_ state_0 _088_ VDD VSS sg13g2_nor2_1
x_257_ _008_ _099_ _102_ _103_ VDD VSS sg13g2_a21oi_1
x_258_ _007_ net22 saved_0 net110 VDD VSS sg13g2_mux2_1
x_259_ _006_ net29 saved_1 net111 VDD VSS sg13g2_mux2_1
x_260_ _005_ net30 saved_2 _034_ VDD VSS sg13g2_mux2_1
x_261_ _004_ net31 saved_3 net111 VDD VSS sg13g2_mux2_1
x_262_ _003_ net32 saved_4 net110 VDD VSS sg13g2_mux2_1
x_263_ _002_ net33 saved_5 net110 VDD VSS sg13g2_mux2_1
x_264_ _001_ net34 saved_6 net110 VDD VSS sg13g2_mux2_1
x_267_ net47 net117 net2 VDD VSS sg13g2_and2_1
x_268_ net46 net117 net1 VDD VSS sg13g2_and2_1
x_269_ _106_ state_2 _062_ VDD VSS sg13g2_nor2_1
x_271_ _108_ _045_ _106_ VDD VSS sg13g2_nor2_1
x_272_ _109_ saved_14 net113 _108_ VDD VSS sg13g2_a21oi_1
x_274_ _111_ net116 net11 VDD VSS sg13g2_nand2_1
x_275_ net57 net116 _109_ _111_ VDD VSS sg13g2_o21ai_1
x_276_ _112_ state_2 _062_ VDD VSS sg13g2_or2_1
x_278_ _114_ _045_ _112_ VDD VSS sg13g2_nand2b_1
x_279_ _115_ saved_13 net112 _114_ VDD VSS sg13g2_o21ai_1
x_280_ _116_ net116 net10 VDD VSS sg13g2_nand2_1
x_281_ net56 net116 _115_ _116_ VDD VSS sg13g2_o21ai_1
x_282_ _117_ saved_12 net113 _108_ VDD VSS sg13g2_a21oi_1
x_283_ _118_ net116 net9 VDD VSS sg13g2_nand2_1
x_284_ net55 net116 _117_ _118_ VDD VSS sg13g2_o21ai_1
x_285_ _119_ saved_11 net112 _114_ VDD VSS sg13g2_o21ai_1
x_286_ _120_ net119 net8 VDD VSS sg13g2_nand2_1
x_287_ net54 net118 _119_ _120_ VDD VSS sg13g2_o21ai_1
x_289_ _122_ saved_10 net113 _108_ VDD VSS sg13g2_a21oi_1
x_290_ _123_ net119 net7 VDD VSS sg13g2_nand2_1
x_291_ net53 net118 _122_ _123_ VDD VSS sg13g2_o21ai_1
x_292_ _124_ saved_9 net112 _114_ VDD VSS sg13g2_o21ai_1
x_293_ _125_ net120 net21 VDD VSS sg13g2_nand2_1
x_294_ net67 net120 _124_ _125_ VDD VSS sg13g2_o21ai_1
x_295_ _126_ saved_8 net113 _108_ VDD VSS sg13g2_a21oi_1
x_296_ _127_ net119 net20 VDD VSS sg13g2_nand2_1
x_297_ net66 net118 _126_ _127_ VDD VSS sg13g2_o21ai_1
x_298_ _128_ saved_7 net112 _114_ VDD VSS sg13g2_o21ai_1
x_299_ _129_ net120 net19 VDD VSS sg13g2_nand2_1
x_300_ net65 net120 _128_ _129_ VDD VSS sg13g2_o21ai_1
x_301_ _130_ saved_6 net113 _108_ VDD VSS sg13g2_a21oi_1
x_303_ _132_ net121 net18 VDD VSS sg13g2_nand2_1
x_304_ net64 net121 _130_ _132_ VDD VSS sg13g2_o21ai_1
x_305_ _133_ saved_5 net112 _114_ VDD VSS sg13g2_o21ai_1
x_306_ _134_ net121 net17 VDD VSS sg13g2_nand2_1
x_307_ net63 net121 _133_ _134_ VDD VSS sg13g2_o21ai_1
x_308_ _135_ saved_4 net113 _108_ VDD VSS sg13g2_a21oi_1
x_309_ _136_ net121 net16 VDD VSS sg13g2_nand2_1
x_310_ net62 net118 _135_ _136_ VDD VSS sg13g2_o21ai_1
x_311_ _137_ saved_3 net112 _114_ VDD VSS sg13g2_o21ai_1
x_312_ _138_ net119 net15 VDD VSS sg13g2_nand2_1
x_313_ net61 net121 _137_ _138_ VDD VSS sg13g2_o21ai_1
x_314_ net49 net117 net4 VDD VSS sg13g2_and2_1
x_315_ _139_ saved_2 net113 _108_ VDD VSS sg13g2_a21oi_1
x_316_ _140_ net119 net14 VDD VSS sg13g2_nand2_1
x_317_ net60 net118 _139_ _140_ VDD VSS sg13g2_o21ai_1
x_318_ _141_ saved_1 net112 _114_ VDD VSS sg13g2_o21ai_1
x_319_ _142_ net120 net13 VDD VSS sg13g2_nand2_1
x_320_ net59 net120 _141_ _142_ VDD VSS sg13g2_o21ai_1
x_321_ _143_ saved_0 net113 _108_ VDD VSS sg13g2_a21oi_1
x_322_ _144_ net69 net6 VDD VSS sg13g2_nand2_1
x_323_ net52 net116 _143_ _144_ VDD VSS sg13g2_o21ai_1
x_324_ net50 state_1 net122 _060_ VDD VSS sg13g2_nor3_1
x_325_ _145_ saved_15 net112 _114_ VDD VSS sg13g2_o21ai_1
x_326_ _146_ net120 net12 VDD VSS sg13g2_nand2_1
x_327_ net58 net120 _145_ _146_ VDD VSS sg13g2_o21ai_1
x_328_ _147_ state_1 state_0 net122 VDD VSS sg13g2_nor3_1
x_329_ _148_ net5 net122 VDD VSS sg13g2_nor2b_1
x_330_ net51 net39 _147_ _148_ VDD VSS sg13g2_nor3_1
x_331_ _149_ net41 VDD VSS sg13g2_inv_1
x_332_ _150_ net122 _087_ _106_ VDD VSS sg13g2_nor3_1
x_333_ net68 net117 _149_ _150_ VDD VSS sg13g2_a21oi_1
x_334__128 net127 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_334__129 net128 clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
x_334__130 net129 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_334__131 net130 clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
x_334__132 net131 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_334__133 net132 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_334__134 net133 clknet_3_7__leaf_clk VDD VSS sg13g2_inv_1
x_334__135 net134 clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
x_334__136 net135 clknet_3_7__leaf_clk VDD VSS sg13g2_inv_1
x_334__137 net136 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_334__138 net137 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_334__139 net138 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_334__140 net139 clknet_3_7__leaf_clk VDD VSS sg13g2_inv_1
x_334__141 net140 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_334__142 net141 clknet_3_7__leaf_clk VDD VSS sg13g2_inv_1
x_334__143 net142 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_334__144 net143 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_334__145 net144 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_334__146 net145 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_334__147 net146 clknet_3_4__leaf_clk VDD VSS sg13g2_inv_1
x_334__148 net147 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_334__149 net148 clknet_3_5__leaf_clk VDD VSS sg13g2_inv_1
x_334__150 net149 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_334__151 net150 clknet_3_0__leaf_clk VDD VSS sg13g2_inv_1
x_334__152 net151 clknet_3_0__leaf_clk VDD VSS sg13g2_inv_1
x_334__153 net152 clknet_3_1__leaf_clk VDD VSS sg13g2_inv_1
x_334__154 net153 clknet_3_6__leaf_clk VDD VSS sg13g2_inv_1
x_334__155 net154 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_334__156 net155 clknet_3_2__leaf_clk VDD VSS sg13g2_inv_1
x_334__157 net156 clknet_3_3__leaf_clk VDD VSS sg13g2_inv_1
x_335_ _029_ net35 saved_7 net111 VDD VSS sg13g2_mux2_1
x_336_ _028_ net36 saved_8 net111 VDD VSS sg13g2_mux2_1
x_337_ _027_ net37 saved_9 net111 VDD VSS sg13g2_mux2_1
x_338_ _026_ net23 saved_10 net111 VDD VSS sg13g2_mux2_1
x_339_ _151_ ret_sampled VDD VSS sg13g2_inv_1
x_340_ _152_ state_0 _084_ VDD VSS sg13g2_nor2_1
x_341_ _153_ _152_ _085_ net157 VDD VSS sg13g2_a21oi_1
x_342_ _025_ _151_ _152_ _153_ VDD VSS sg13g2_a21oi_1
x_343_ _024_ net28 saved_15 net111 VDD VSS sg13g2_mux2_1
x_344_ _154_ recal_pending _085_ _151_ VDD VSS sg13g2_o21ai_1
x_345_ _155_ _151_ _106_ _080_ VDD VSS sg13g2_a21oi_1
x_346_ _156_ _152_ _155_ VDD VSS sg13g2_nor2_1
x_347_ _023_ _080_ _154_ _156_ VDD VSS sg13g2_a21oi_1
x_348_ _157_ step_1 _059_ _065_ VDD VSS sg13g2_nand3_1
x_349_ _158_ step_2 _068_ VDD VSS sg13g2_and2_1
x_350_ _022_ _037_ _157_ _158_ _074_ VDD VSS sg13g2_a22oi_1
x_351_ _159_ _071_ _073_ VDD VSS sg13g2_nand2_1
x_352_ _160_ _033_ VDD VSS sg13g2_inv_1
x_353_ _161_ step_0 _063_ _160_ VDD VSS sg13g2_o21ai_1
x_354_ _021_ _159_ _064_ _161_ VDD VSS sg13g2_a21oi_1
x_355_ _162_ _080_ _061_ _106_ VDD VSS sg13g2_a21oi_1
x_356_ _163_ state_2 _088_ VDD VSS sg13g2_nor2_1
x_357_ _020_ _061_ _159_ _088_ _162_ _163_ VDD VSS sg13g2_a221oi_1
x_358_ _164_ net42 net43 net44 VDD VSS sg13g2_and3_1
x_359_ _165_ _164_ _065_ net45 VDD VSS sg13g2_a21oi_1
x_360_ _166_ _061_ _064_ VDD VSS sg13g2_nand2_1
x_361_ _167_ _075_ _166_ net158 VDD VSS sg13g2_o21ai_1
x_362_ _019_ _059_ _165_ _167_ VDD VSS sg13g2_o21ai_1
x_363_ _168_ net122 recalibrating net115 VDD VSS sg13g2_nand3b_1
x_364_ _169_ _082_ _154_ _168_ VDD VSS sg13g2_o21ai_1
x_365_ _170_ net114 _169_ VDD VSS sg13g2_nand2b_1
x_366_ _171_ net115 _084_ _060_ VDD VSS sg13g2_o21ai_1
x_367_ _172_ _088_ _170_ _171_ VDD VSS sg13g2_nand3_1
x_368_ _173_ net122 _170_ VDD VSS sg13g2_nand2_1
x_369_ _018_ _079_ _172_ _173_ VDD VSS sg13g2_o21ai_1
x_370_ _174_ net43 _094_ VDD VSS sg13g2_nand2_1
x_371_ _175_ _077_ _174_ _096_ VDD VSS sg13g2_o21ai_1
x_372_ _017_ _160_ _175_ VDD VSS sg13g2_and2_1
x_373_ _016_ net24 saved_11 net111 VDD VSS sg13g2_mux2_1
x_374_ net48 net117 net3 VDD VSS sg13g2_and2_1
xacode_0___DFFE_NN0P_ net42 net156 _010_ net124 VDD VSS sg13g2_dfrbpq_1
xacode_1___DFFE_NN0P_ net43 net155 _009_ net125 VDD VSS sg13g2_dfrbpq_1
xacode_2___DFFE_NN0P_ net44 net154 _017_ net125 VDD VSS sg13g2_dfrbpq_1
xcal_fail__DFFE_NN0P_ net45 net153 _019_ net124 VDD VSS sg13g2_dfrbpq_1
xclkbuf_0_clk clknet_0_clk clk VDD VSS sg13g2_buf_4
xclkbuf_3_0__f_clk clknet_3_0__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_1__f_clk clknet_3_1__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_2__f_clk clknet_3_2__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_3__f_clk clknet_3_3__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_4__f_clk clknet_3_4__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_5__f_clk clknet_3_5__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_6__f_clk clknet_3_6__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkbuf_3_7__f_clk clknet_3_7__leaf_clk clknet_0_clk VDD VSS sg13g2_buf_4
xclkload0 xclkload0_x_open clknet_3_1__leaf_clk VDD VSS sg13g2_buf_1
xclkload1 xclkload1_x_open clknet_3_2__leaf_clk VDD VSS sg13g2_buf_1
xclkload2 xclkload2_x_open clknet_3_3__leaf_clk VDD VSS sg13g2_buf_1
xclkload3 xclkload3_x_open clknet_3_4__leaf_clk VDD VSS sg13g2_buf_1
xclkload4 xclkload4_x_open clknet_3_5__leaf_clk VDD VSS sg13g2_buf_1
xclkload5 xclkload5_x_open clknet_3_6__leaf_clk VDD VSS sg13g2_buf_1
xclkload6 xclkload6_x_open clknet_3_7__leaf_clk VDD VSS sg13g2_buf_1
xhold158 net157 recal_pending VDD VSS sg13g2_dlygate4sd3_1
xhold159 net158 net45 VDD VSS sg13g2_dlygate4sd3_1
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
xinput39 net39 ret VDD VSS sg13g2_buf_1
xinput4 net4 a3 VDD VSS sg13g2_buf_1
xinput40 net40 rst_n VDD VSS sg13g2_buf_1
xinput41 net41 we VDD VSS sg13g2_buf_1
xinput5 net5 ce VDD VSS sg13g2_buf_1
xinput6 net6 d0 VDD VSS sg13g2_buf_1
xinput7 net7 d10 VDD VSS sg13g2_buf_1
xinput8 net8 d11 VDD VSS sg13g2_buf_1
xinput9 net9 d12 VDD VSS sg13g2_buf_1
xoutput42 acode0 net42 VDD VSS sg13g2_buf_1
xoutput43 acode1 net43 VDD VSS sg13g2_buf_1
xoutput44 acode2 net44 VDD VSS sg13g2_buf_1
xoutput45 cal_fail net45 VDD VSS sg13g2_buf_1
xoutput46 core_a0 net46 VDD VSS sg13g2_buf_1
xoutput47 core_a1 net47 VDD VSS sg13g2_buf_1
xoutput48 core_a2 net48 VDD VSS sg13g2_buf_1
xoutput49 core_a3 net49 VDD VSS sg13g2_buf_1
xoutput50 core_cal net50 VDD VSS sg13g2_buf_1
xoutput51 core_ce net51 VDD VSS sg13g2_buf_1
xoutput52 core_d0 net52 VDD VSS sg13g2_buf_1
xoutput53 core_d10 net53 VDD VSS sg13g2_buf_1
xoutput54 core_d11 net54 VDD VSS sg13g2_buf_1
xoutput55 core_d12 net55 VDD VSS sg13g2_buf_1
xoutput56 core_d13 net56 VDD VSS sg13g2_buf_1
xoutput57 core_d14 net57 VDD VSS sg13g2_buf_1
xoutput58 core_d15 net58 VDD VSS sg13g2_buf_1
xoutput59 core_d1 net59 VDD VSS sg13g2_buf_1
xoutput60 core_d2 net60 VDD VSS sg13g2_buf_1
xoutput61 core_d3 net61 VDD VSS sg13g2_buf_1
xoutput62 core_d4 net62 VDD VSS sg13g2_buf_1
xoutput63 core_d5 net63 VDD VSS sg13g2_buf_1
xoutput64 core_d6 net64 VDD VSS sg13g2_buf_1
xoutput65 core_d7 net65 VDD VSS sg13g2_buf_1
xoutput66 core_d8 net66 VDD VSS sg13g2_buf_1
xoutput67 core_d9 net67 VDD VSS sg13g2_buf_1
xoutput68 core_ret net39 VDD VSS sg13g2_buf_1
xoutput69 core_we net68 VDD VSS sg13g2_buf_1
xoutput70 ready net117 VDD VSS sg13g2_buf_1
xplace111 net110 _034_ VDD VSS sg13g2_buf_1
xplace112 net111 _034_ VDD VSS sg13g2_buf_1
xplace113 net112 _112_ VDD VSS sg13g2_buf_1
xplace114 net113 _106_ VDD VSS sg13g2_buf_1
xplace115 net114 state_1 VDD VSS sg13g2_buf_1
xplace116 net115 state_0 VDD VSS sg13g2_buf_1
xplace117 net116 net117 VDD VSS sg13g2_buf_1
xplace118 net117 net69 VDD VSS sg13g2_buf_1
xplace119 net118 net119 VDD VSS sg13g2_buf_1
xplace120 net119 net121 VDD VSS sg13g2_buf_1
xplace121 net120 net121 VDD VSS sg13g2_buf_1
xplace122 net121 net69 VDD VSS sg13g2_buf_1
xplace123 net122 net69 VDD VSS sg13g2_buf_1
xplace124 net123 net124 VDD VSS sg13g2_buf_1
xplace125 net124 net126 VDD VSS sg13g2_buf_1
xplace126 net125 net126 VDD VSS sg13g2_buf_1
xplace127 net126 net40 VDD VSS sg13g2_buf_1
xready__DFFE_NN0P_ net69 net152 _018_ net125 VDD VSS sg13g2_dfrbpq_1
xrecal_pending__DFFE_NN0P_ recal_pending net151 _025_ net40 VDD VSS sg13g2_dfrbpq_1
xrecal_sampled__DFF_PN0_ recal_sampled clknet_3_0__leaf_clk net38 net40 VDD VSS sg13g2_dfrbpq_1
xrecal_seen__DFF_NN0_ recal_seen net150 recal_sampled net40 VDD VSS sg13g2_dfrbpq_1
xrecalibrating__DFFE_NN0P_ recalibrating net149 _023_ net125 VDD VSS sg13g2_dfrbpq_1
xret_sampled__DFF_PN0_ ret_sampled clknet_3_0__leaf_clk net39 net40 VDD VSS sg13g2_dfrbpq_1
xsaved_0___DFFE_NN0P_ saved_0 net148 _007_ net126 VDD VSS sg13g2_dfrbpq_1
xsaved_10___DFFE_NN0P_ saved_10 net147 _026_ net123 VDD VSS sg13g2_dfrbpq_1
xsaved_11___DFFE_NN0P_ saved_11 net146 _016_ net123 VDD VSS sg13g2_dfrbpq_1
xsaved_12___DFFE_NN0P_ saved_12 net145 _015_ net126 VDD VSS sg13g2_dfrbpq_1
xsaved_13___DFFE_NN0P_ saved_13 net144 _014_ net126 VDD VSS sg13g2_dfrbpq_1
xsaved_14___DFFE_NN0P_ saved_14 net143 _013_ net126 VDD VSS sg13g2_dfrbpq_1
xsaved_15___DFFE_NN0P_ saved_15 net142 _024_ net123 VDD VSS sg13g2_dfrbpq_1
xsaved_1___DFFE_NN0P_ saved_1 net141 _006_ net123 VDD VSS sg13g2_dfrbpq_1
xsaved_2___DFFE_NN0P_ saved_2 net140 _005_ net124 VDD VSS sg13g2_dfrbpq_1
xsaved_3___DFFE_NN0P_ saved_3 net139 _004_ net123 VDD VSS sg13g2_dfrbpq_1
xsaved_4___DFFE_NN0P_ saved_4 net138 _003_ net124 VDD VSS sg13g2_dfrbpq_1
xsaved_5___DFFE_NN0P_ saved_5 net137 _002_ net126 VDD VSS sg13g2_dfrbpq_1
xsaved_6___DFFE_NN0P_ saved_6 net136 _001_ net126 VDD VSS sg13g2_dfrbpq_1
xsaved_7___DFFE_NN0P_ saved_7 net135 _029_ net123 VDD VSS sg13g2_dfrbpq_1
xsaved_8___DFFE_NN0P_ saved_8 net134 _028_ net124 VDD VSS sg13g2_dfrbpq_1
xsaved_9___DFFE_NN0P_ saved_9 net133 _027_ net123 VDD VSS sg13g2_dfrbpq_1
xstate_0___DFFE_NN0P_ state_0 net132 _008_ net125 VDD VSS sg13g2_dfrbpq_1
xstate_1___DFFE_NN0P_ state_1 net131 _011_ net125 VDD VSS sg13g2_dfrbpq_1
xstate_2___DFFE_NN0P_ state_2 net130 _020_ net125 VDD VSS sg13g2_dfrbpq_1
xstep_0___DFFE_NN0P_ step_0 net129 _021_ net125 VDD VSS sg13g2_dfrbpq_1
xstep_1___DFFE_NN0P_ step_1 net128 _012_ net124 VDD VSS sg13g2_dfrbpq_1
xstep_2___DFFE_NN0P_ step_2 net127 _022_ net124 VDD VSS sg13g2_dfrbpq_1
.ends sram_cal_ctrl
