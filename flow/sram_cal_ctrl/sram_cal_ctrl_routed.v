// Routed netlist of sram_cal_ctrl, written by the kit's ORFS flow (6_final.v) through scripts/ctrl_flow.py.
// Renewed by `make ctrl_netlist`; not edited by hand.
module sram_cal_ctrl (cal_fail,
    ce,
    clk,
    core_cal,
    core_ce,
    core_ret,
    core_we,
    ready,
    recal,
    ret,
    rst_n,
    we,
    a,
    acode,
    core_a,
    core_d,
    d,
    q);
 output cal_fail;
 input ce;
 input clk;
 output core_cal;
 output core_ce;
 output core_ret;
 output core_we;
 output ready;
 input recal;
 input ret;
 input rst_n;
 input we;
 input [3:0] a;
 output [2:0] acode;
 output [3:0] core_a;
 output [15:0] core_d;
 input [15:0] d;
 input [15:0] q;

 wire clknet_0_clk;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire _064_;
 wire _065_;
 wire _066_;
 wire _067_;
 wire _068_;
 wire _069_;
 wire _070_;
 wire _071_;
 wire _072_;
 wire _073_;
 wire _074_;
 wire _075_;
 wire _076_;
 wire _077_;
 wire _078_;
 wire _079_;
 wire _080_;
 wire _081_;
 wire _082_;
 wire _083_;
 wire _084_;
 wire _085_;
 wire _086_;
 wire _087_;
 wire _088_;
 wire _089_;
 wire _090_;
 wire _091_;
 wire _092_;
 wire _093_;
 wire _094_;
 wire _095_;
 wire _096_;
 wire _097_;
 wire _098_;
 wire _099_;
 wire _100_;
 wire _101_;
 wire _102_;
 wire _103_;
 wire _106_;
 wire _108_;
 wire _109_;
 wire _111_;
 wire _112_;
 wire _114_;
 wire _115_;
 wire _116_;
 wire _117_;
 wire _118_;
 wire _119_;
 wire _120_;
 wire _122_;
 wire _123_;
 wire _124_;
 wire _125_;
 wire _126_;
 wire _127_;
 wire _128_;
 wire _129_;
 wire _130_;
 wire _132_;
 wire _133_;
 wire _134_;
 wire _135_;
 wire _136_;
 wire _137_;
 wire _138_;
 wire _139_;
 wire _140_;
 wire _141_;
 wire _142_;
 wire _143_;
 wire _144_;
 wire _145_;
 wire _146_;
 wire _147_;
 wire _148_;
 wire _149_;
 wire _150_;
 wire _151_;
 wire _152_;
 wire _153_;
 wire _154_;
 wire _155_;
 wire _156_;
 wire _157_;
 wire _158_;
 wire _159_;
 wire _160_;
 wire _161_;
 wire _162_;
 wire _163_;
 wire _164_;
 wire _165_;
 wire _166_;
 wire _167_;
 wire _168_;
 wire _169_;
 wire _170_;
 wire _171_;
 wire _172_;
 wire _173_;
 wire _174_;
 wire _175_;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net42;
 wire net43;
 wire net44;
 wire net45;
 wire net5;
 wire net46;
 wire net47;
 wire net48;
 wire net49;
 wire net50;
 wire net51;
 wire net52;
 wire net53;
 wire net54;
 wire net55;
 wire net56;
 wire net57;
 wire net58;
 wire net59;
 wire net60;
 wire net61;
 wire net62;
 wire net63;
 wire net64;
 wire net65;
 wire net66;
 wire net67;
 wire net68;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net20;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net25;
 wire net26;
 wire net27;
 wire net28;
 wire net29;
 wire net30;
 wire net31;
 wire net32;
 wire net33;
 wire net34;
 wire net35;
 wire net36;
 wire net37;
 wire net69;
 wire net38;
 wire recal_pending;
 wire recal_sampled;
 wire recal_seen;
 wire recalibrating;
 wire net39;
 wire ret_sampled;
 wire net40;
 wire \saved[0] ;
 wire \saved[10] ;
 wire \saved[11] ;
 wire \saved[12] ;
 wire \saved[13] ;
 wire \saved[14] ;
 wire \saved[15] ;
 wire \saved[1] ;
 wire \saved[2] ;
 wire \saved[3] ;
 wire \saved[4] ;
 wire \saved[5] ;
 wire \saved[6] ;
 wire \saved[7] ;
 wire \saved[8] ;
 wire \saved[9] ;
 wire \state[0] ;
 wire \state[1] ;
 wire \state[2] ;
 wire \step[0] ;
 wire \step[1] ;
 wire \step[2] ;
 wire net41;
 wire net113;
 wire net131;
 wire net114;
 wire net115;
 wire net125;
 wire net116;
 wire net124;
 wire net126;
 wire net123;
 wire net129;
 wire net136;
 wire net121;
 wire net130;
 wire net128;
 wire net127;
 wire net135;
 wire net122;
 wire net110;
 wire net119;
 wire net118;
 wire net111;
 wire net120;
 wire net117;
 wire net112;
 wire net134;
 wire net132;
 wire net133;
 wire net137;
 wire net138;
 wire net139;
 wire net140;
 wire net141;
 wire net142;
 wire net143;
 wire net144;
 wire net145;
 wire net146;
 wire net147;
 wire net148;
 wire net149;
 wire net150;
 wire net151;
 wire net152;
 wire net153;
 wire net154;
 wire net155;
 wire net156;
 wire clknet_3_0__leaf_clk;
 wire clknet_3_1__leaf_clk;
 wire clknet_3_2__leaf_clk;
 wire clknet_3_3__leaf_clk;
 wire clknet_3_4__leaf_clk;
 wire clknet_3_5__leaf_clk;
 wire clknet_3_6__leaf_clk;
 wire clknet_3_7__leaf_clk;
 wire net157;
 wire net158;

 sg13g2_or2_1 _178_ (.X(_032_),
    .B(\state[2] ),
    .A(ret_sampled));
 sg13g2_nor2_1 _179_ (.A(net115),
    .B(_032_),
    .Y(_033_));
 sg13g2_nand2_2 _180_ (.Y(_034_),
    .A(net114),
    .B(_033_));
 sg13g2_mux2_1 _182_ (.A0(net25),
    .A1(\saved[12] ),
    .S(net110),
    .X(_015_));
 sg13g2_mux2_1 _183_ (.A0(net26),
    .A1(\saved[13] ),
    .S(net110),
    .X(_014_));
 sg13g2_mux2_1 _184_ (.A0(net27),
    .A1(\saved[14] ),
    .S(net110),
    .X(_013_));
 sg13g2_inv_1 _185_ (.Y(_036_),
    .A(\step[1] ));
 sg13g2_inv_1 _186_ (.Y(_037_),
    .A(\step[2] ));
 sg13g2_nand2b_1 _187_ (.Y(_038_),
    .B(net32),
    .A_N(net31));
 sg13g2_nand2b_1 _188_ (.Y(_039_),
    .B(net30),
    .A_N(net29));
 sg13g2_or2_1 _189_ (.X(_040_),
    .B(net37),
    .A(net35));
 sg13g2_nand2_1 _190_ (.Y(_041_),
    .A(net25),
    .B(net34));
 sg13g2_nor4_1 _191_ (.A(_038_),
    .B(_039_),
    .C(_040_),
    .D(_041_),
    .Y(_042_));
 sg13g2_nor2b_1 _192_ (.A(net24),
    .B_N(net36),
    .Y(_043_));
 sg13g2_nor2b_1 _193_ (.A(net28),
    .B_N(net23),
    .Y(_044_));
 sg13g2_nand2b_2 _194_ (.Y(_045_),
    .B(\step[1] ),
    .A_N(\step[2] ));
 sg13g2_nand2_1 _195_ (.Y(_046_),
    .A(net27),
    .B(net22));
 sg13g2_nor4_2 _196_ (.A(net26),
    .B(net33),
    .C(_045_),
    .Y(_047_),
    .D(_046_));
 sg13g2_nand4_1 _197_ (.B(_043_),
    .C(_044_),
    .A(_042_),
    .Y(_048_),
    .D(_047_));
 sg13g2_nand2b_1 _198_ (.Y(_049_),
    .B(net31),
    .A_N(net32));
 sg13g2_nand2b_1 _199_ (.Y(_050_),
    .B(net29),
    .A_N(net30));
 sg13g2_nand2_1 _200_ (.Y(_051_),
    .A(net35),
    .B(net37));
 sg13g2_or2_1 _201_ (.X(_052_),
    .B(net34),
    .A(net25));
 sg13g2_nor4_1 _202_ (.A(_049_),
    .B(_050_),
    .C(_051_),
    .D(_052_),
    .Y(_053_));
 sg13g2_nor2b_1 _203_ (.A(net36),
    .B_N(net24),
    .Y(_054_));
 sg13g2_nor2b_1 _204_ (.A(net23),
    .B_N(net28),
    .Y(_055_));
 sg13g2_nor2_1 _205_ (.A(net27),
    .B(net22),
    .Y(_056_));
 sg13g2_and4_1 _206_ (.A(net26),
    .B(net33),
    .C(_045_),
    .D(_056_),
    .X(_057_));
 sg13g2_nand4_1 _207_ (.B(_054_),
    .C(_055_),
    .A(_053_),
    .Y(_058_),
    .D(_057_));
 sg13g2_nand2_1 _208_ (.Y(_059_),
    .A(_048_),
    .B(_058_));
 sg13g2_nand2b_1 _209_ (.Y(_060_),
    .B(\state[0] ),
    .A_N(\state[2] ));
 sg13g2_nor2_1 _210_ (.A(net114),
    .B(_060_),
    .Y(_061_));
 sg13g2_nand2_1 _211_ (.Y(_062_),
    .A(\state[1] ),
    .B(\state[0] ));
 sg13g2_nor2b_1 _212_ (.A(_032_),
    .B_N(_062_),
    .Y(_063_));
 sg13g2_and2_1 _213_ (.A(\step[0] ),
    .B(_063_),
    .X(_064_));
 sg13g2_and2_1 _214_ (.A(_061_),
    .B(_064_),
    .X(_065_));
 sg13g2_nand3_1 _215_ (.B(_059_),
    .C(_065_),
    .A(_037_),
    .Y(_066_));
 sg13g2_nand2b_1 _216_ (.Y(_067_),
    .B(\step[0] ),
    .A_N(net114));
 sg13g2_a21oi_1 _217_ (.A1(net115),
    .A2(_067_),
    .Y(_068_),
    .B1(_032_));
 sg13g2_and2_1 _218_ (.A(\step[1] ),
    .B(_068_),
    .X(_069_));
 sg13g2_and3_1 _219_ (.X(_070_),
    .A(_036_),
    .B(\step[2] ),
    .C(\step[0] ));
 sg13g2_a21o_2 _220_ (.A2(_058_),
    .A1(_048_),
    .B1(_070_),
    .X(_071_));
 sg13g2_nand3_1 _221_ (.B(net43),
    .C(net44),
    .A(net42),
    .Y(_072_));
 sg13g2_nand3_1 _222_ (.B(_058_),
    .C(_072_),
    .A(_048_),
    .Y(_073_));
 sg13g2_nand4_1 _223_ (.B(_061_),
    .C(_071_),
    .A(\step[0] ),
    .Y(_074_),
    .D(_073_));
 sg13g2_a22oi_1 _224_ (.Y(_012_),
    .B1(_069_),
    .B2(_074_),
    .A2(_066_),
    .A1(_036_));
 sg13g2_nand3_1 _225_ (.B(\step[2] ),
    .C(\step[0] ),
    .A(_036_),
    .Y(_075_));
 sg13g2_nand2_1 _226_ (.Y(_076_),
    .A(_061_),
    .B(_075_));
 sg13g2_a21oi_1 _227_ (.A1(_048_),
    .A2(_058_),
    .Y(_077_),
    .B1(_076_));
 sg13g2_and4_1 _228_ (.A(_061_),
    .B(_048_),
    .C(_058_),
    .D(_072_),
    .X(_078_));
 sg13g2_or2_1 _229_ (.X(_079_),
    .B(_078_),
    .A(_077_));
 sg13g2_inv_1 _230_ (.Y(_080_),
    .A(recalibrating));
 sg13g2_or2_1 _231_ (.X(_081_),
    .B(_060_),
    .A(_080_));
 sg13g2_nand2b_1 _232_ (.Y(_082_),
    .B(\state[2] ),
    .A_N(net115));
 sg13g2_a21oi_1 _233_ (.A1(_081_),
    .A2(_082_),
    .Y(_083_),
    .B1(net114));
 sg13g2_nand2b_1 _234_ (.Y(_084_),
    .B(\state[2] ),
    .A_N(net114));
 sg13g2_nor2b_1 _235_ (.A(recal_seen),
    .B_N(recal_sampled),
    .Y(_085_));
 sg13g2_nor4_1 _236_ (.A(\state[0] ),
    .B(recal_pending),
    .C(_084_),
    .D(_085_),
    .Y(_086_));
 sg13g2_nor3_1 _237_ (.A(\state[1] ),
    .B(\step[0] ),
    .C(_060_),
    .Y(_087_));
 sg13g2_nor3_1 _238_ (.A(ret_sampled),
    .B(_086_),
    .C(_087_),
    .Y(_088_));
 sg13g2_nand2_1 _239_ (.Y(_089_),
    .A(_083_),
    .B(_088_));
 sg13g2_nand2_1 _240_ (.Y(_090_),
    .A(net114),
    .B(ret_sampled));
 sg13g2_o21ai_1 _241_ (.B1(_090_),
    .Y(_011_),
    .A1(_079_),
    .A2(_089_));
 sg13g2_a21oi_1 _242_ (.A1(_071_),
    .A2(_064_),
    .Y(_091_),
    .B1(net42));
 sg13g2_nand2_1 _243_ (.Y(_092_),
    .A(net43),
    .B(net44));
 sg13g2_and4_1 _244_ (.A(net42),
    .B(_092_),
    .C(_071_),
    .D(_064_),
    .X(_093_));
 sg13g2_nor3_2 _245_ (.A(_033_),
    .B(_091_),
    .C(_093_),
    .Y(_010_));
 sg13g2_and2_1 _246_ (.A(net42),
    .B(_068_),
    .X(_094_));
 sg13g2_a21oi_1 _247_ (.A1(_071_),
    .A2(_094_),
    .Y(_095_),
    .B1(net43));
 sg13g2_inv_1 _248_ (.Y(_096_),
    .A(net44));
 sg13g2_and3_1 _249_ (.X(_097_),
    .A(net43),
    .B(_096_),
    .C(_094_));
 sg13g2_a21oi_1 _250_ (.A1(_071_),
    .A2(_097_),
    .Y(_098_),
    .B1(_033_));
 sg13g2_nor2b_1 _251_ (.A(_095_),
    .B_N(_098_),
    .Y(_009_));
 sg13g2_nor2_1 _252_ (.A(_077_),
    .B(_078_),
    .Y(_099_));
 sg13g2_nand2b_1 _253_ (.Y(_100_),
    .B(recalibrating),
    .A_N(net114));
 sg13g2_a21oi_1 _254_ (.A1(net115),
    .A2(_100_),
    .Y(_101_),
    .B1(\state[2] ));
 sg13g2_nor2b_1 _255_ (.A(_101_),
    .B_N(_088_),
    .Y(_102_));
 sg13g2_nor2_1 _256_ (.A(\state[0] ),
    .B(_088_),
    .Y(_103_));
 sg13g2_a21oi_1 _257_ (.A1(_099_),
    .A2(_102_),
    .Y(_008_),
    .B1(_103_));
 sg13g2_mux2_1 _258_ (.A0(net22),
    .A1(\saved[0] ),
    .S(net110),
    .X(_007_));
 sg13g2_mux2_1 _259_ (.A0(net29),
    .A1(\saved[1] ),
    .S(net111),
    .X(_006_));
 sg13g2_mux2_1 _260_ (.A0(net30),
    .A1(\saved[2] ),
    .S(_034_),
    .X(_005_));
 sg13g2_mux2_1 _261_ (.A0(net31),
    .A1(\saved[3] ),
    .S(net111),
    .X(_004_));
 sg13g2_mux2_1 _262_ (.A0(net32),
    .A1(\saved[4] ),
    .S(net110),
    .X(_003_));
 sg13g2_mux2_1 _263_ (.A0(net33),
    .A1(\saved[5] ),
    .S(net110),
    .X(_002_));
 sg13g2_mux2_1 _264_ (.A0(net34),
    .A1(\saved[6] ),
    .S(net110),
    .X(_001_));
 sg13g2_and2_1 _267_ (.A(net117),
    .B(net2),
    .X(net47));
 sg13g2_and2_1 _268_ (.A(net117),
    .B(net1),
    .X(net46));
 sg13g2_nor2_1 _269_ (.A(\state[2] ),
    .B(_062_),
    .Y(_106_));
 sg13g2_nor2_1 _271_ (.A(_045_),
    .B(_106_),
    .Y(_108_));
 sg13g2_a21oi_1 _272_ (.A1(\saved[14] ),
    .A2(net113),
    .Y(_109_),
    .B1(_108_));
 sg13g2_nand2_1 _274_ (.Y(_111_),
    .A(net116),
    .B(net11));
 sg13g2_o21ai_1 _275_ (.B1(_111_),
    .Y(net57),
    .A1(net116),
    .A2(_109_));
 sg13g2_or2_1 _276_ (.X(_112_),
    .B(_062_),
    .A(\state[2] ));
 sg13g2_nand2b_1 _278_ (.Y(_114_),
    .B(_112_),
    .A_N(_045_));
 sg13g2_o21ai_1 _279_ (.B1(_114_),
    .Y(_115_),
    .A1(\saved[13] ),
    .A2(net112));
 sg13g2_nand2_1 _280_ (.Y(_116_),
    .A(net116),
    .B(net10));
 sg13g2_o21ai_1 _281_ (.B1(_116_),
    .Y(net56),
    .A1(net116),
    .A2(_115_));
 sg13g2_a21oi_1 _282_ (.A1(\saved[12] ),
    .A2(net113),
    .Y(_117_),
    .B1(_108_));
 sg13g2_nand2_1 _283_ (.Y(_118_),
    .A(net116),
    .B(net9));
 sg13g2_o21ai_1 _284_ (.B1(_118_),
    .Y(net55),
    .A1(net116),
    .A2(_117_));
 sg13g2_o21ai_1 _285_ (.B1(_114_),
    .Y(_119_),
    .A1(\saved[11] ),
    .A2(net112));
 sg13g2_nand2_1 _286_ (.Y(_120_),
    .A(net119),
    .B(net8));
 sg13g2_o21ai_1 _287_ (.B1(_120_),
    .Y(net54),
    .A1(net118),
    .A2(_119_));
 sg13g2_a21oi_1 _289_ (.A1(\saved[10] ),
    .A2(net113),
    .Y(_122_),
    .B1(_108_));
 sg13g2_nand2_1 _290_ (.Y(_123_),
    .A(net119),
    .B(net7));
 sg13g2_o21ai_1 _291_ (.B1(_123_),
    .Y(net53),
    .A1(net118),
    .A2(_122_));
 sg13g2_o21ai_1 _292_ (.B1(_114_),
    .Y(_124_),
    .A1(\saved[9] ),
    .A2(net112));
 sg13g2_nand2_1 _293_ (.Y(_125_),
    .A(net120),
    .B(net21));
 sg13g2_o21ai_1 _294_ (.B1(_125_),
    .Y(net67),
    .A1(net120),
    .A2(_124_));
 sg13g2_a21oi_1 _295_ (.A1(\saved[8] ),
    .A2(net113),
    .Y(_126_),
    .B1(_108_));
 sg13g2_nand2_1 _296_ (.Y(_127_),
    .A(net119),
    .B(net20));
 sg13g2_o21ai_1 _297_ (.B1(_127_),
    .Y(net66),
    .A1(net118),
    .A2(_126_));
 sg13g2_o21ai_1 _298_ (.B1(_114_),
    .Y(_128_),
    .A1(\saved[7] ),
    .A2(net112));
 sg13g2_nand2_1 _299_ (.Y(_129_),
    .A(net120),
    .B(net19));
 sg13g2_o21ai_1 _300_ (.B1(_129_),
    .Y(net65),
    .A1(net120),
    .A2(_128_));
 sg13g2_a21oi_1 _301_ (.A1(\saved[6] ),
    .A2(net113),
    .Y(_130_),
    .B1(_108_));
 sg13g2_nand2_1 _303_ (.Y(_132_),
    .A(net121),
    .B(net18));
 sg13g2_o21ai_1 _304_ (.B1(_132_),
    .Y(net64),
    .A1(net121),
    .A2(_130_));
 sg13g2_o21ai_1 _305_ (.B1(_114_),
    .Y(_133_),
    .A1(\saved[5] ),
    .A2(net112));
 sg13g2_nand2_1 _306_ (.Y(_134_),
    .A(net121),
    .B(net17));
 sg13g2_o21ai_1 _307_ (.B1(_134_),
    .Y(net63),
    .A1(net121),
    .A2(_133_));
 sg13g2_a21oi_1 _308_ (.A1(\saved[4] ),
    .A2(net113),
    .Y(_135_),
    .B1(_108_));
 sg13g2_nand2_1 _309_ (.Y(_136_),
    .A(net121),
    .B(net16));
 sg13g2_o21ai_1 _310_ (.B1(_136_),
    .Y(net62),
    .A1(net118),
    .A2(_135_));
 sg13g2_o21ai_1 _311_ (.B1(_114_),
    .Y(_137_),
    .A1(\saved[3] ),
    .A2(net112));
 sg13g2_nand2_1 _312_ (.Y(_138_),
    .A(net119),
    .B(net15));
 sg13g2_o21ai_1 _313_ (.B1(_138_),
    .Y(net61),
    .A1(net121),
    .A2(_137_));
 sg13g2_and2_1 _314_ (.A(net117),
    .B(net4),
    .X(net49));
 sg13g2_a21oi_1 _315_ (.A1(\saved[2] ),
    .A2(net113),
    .Y(_139_),
    .B1(_108_));
 sg13g2_nand2_1 _316_ (.Y(_140_),
    .A(net119),
    .B(net14));
 sg13g2_o21ai_1 _317_ (.B1(_140_),
    .Y(net60),
    .A1(net118),
    .A2(_139_));
 sg13g2_o21ai_1 _318_ (.B1(_114_),
    .Y(_141_),
    .A1(\saved[1] ),
    .A2(net112));
 sg13g2_nand2_1 _319_ (.Y(_142_),
    .A(net120),
    .B(net13));
 sg13g2_o21ai_1 _320_ (.B1(_142_),
    .Y(net59),
    .A1(net120),
    .A2(_141_));
 sg13g2_a21oi_1 _321_ (.A1(\saved[0] ),
    .A2(net113),
    .Y(_143_),
    .B1(_108_));
 sg13g2_nand2_1 _322_ (.Y(_144_),
    .A(net69),
    .B(net6));
 sg13g2_o21ai_1 _323_ (.B1(_144_),
    .Y(net52),
    .A1(net116),
    .A2(_143_));
 sg13g2_nor3_1 _324_ (.A(\state[1] ),
    .B(net122),
    .C(_060_),
    .Y(net50));
 sg13g2_o21ai_1 _325_ (.B1(_114_),
    .Y(_145_),
    .A1(\saved[15] ),
    .A2(net112));
 sg13g2_nand2_1 _326_ (.Y(_146_),
    .A(net120),
    .B(net12));
 sg13g2_o21ai_1 _327_ (.B1(_146_),
    .Y(net58),
    .A1(net120),
    .A2(_145_));
 sg13g2_nor3_1 _328_ (.A(\state[1] ),
    .B(\state[0] ),
    .C(net122),
    .Y(_147_));
 sg13g2_nor2b_1 _329_ (.A(net5),
    .B_N(net122),
    .Y(_148_));
 sg13g2_nor3_1 _330_ (.A(net39),
    .B(_147_),
    .C(_148_),
    .Y(net51));
 sg13g2_inv_1 _331_ (.Y(_149_),
    .A(net41));
 sg13g2_nor3_1 _332_ (.A(net122),
    .B(_087_),
    .C(_106_),
    .Y(_150_));
 sg13g2_a21oi_1 _333_ (.A1(net117),
    .A2(_149_),
    .Y(net68),
    .B1(_150_));
 sg13g2_inv_1 _334__128 (.Y(net127),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _334__129 (.Y(net128),
    .A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 _334__130 (.Y(net129),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _334__131 (.Y(net130),
    .A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 _334__132 (.Y(net131),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _334__133 (.Y(net132),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _334__134 (.Y(net133),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _334__135 (.Y(net134),
    .A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 _334__136 (.Y(net135),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _334__137 (.Y(net136),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _334__138 (.Y(net137),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 _334__139 (.Y(net138),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _334__140 (.Y(net139),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _334__141 (.Y(net140),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _334__142 (.Y(net141),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _334__143 (.Y(net142),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _334__144 (.Y(net143),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 _334__145 (.Y(net144),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _334__146 (.Y(net145),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 _334__147 (.Y(net146),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _334__148 (.Y(net147),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _334__149 (.Y(net148),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 _334__150 (.Y(net149),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _334__151 (.Y(net150),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 _334__152 (.Y(net151),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 _334__153 (.Y(net152),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _334__154 (.Y(net153),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _334__155 (.Y(net154),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _334__156 (.Y(net155),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _334__157 (.Y(net156),
    .A(clknet_3_3__leaf_clk));
 sg13g2_mux2_1 _335_ (.A0(net35),
    .A1(\saved[7] ),
    .S(net111),
    .X(_029_));
 sg13g2_mux2_1 _336_ (.A0(net36),
    .A1(\saved[8] ),
    .S(net111),
    .X(_028_));
 sg13g2_mux2_1 _337_ (.A0(net37),
    .A1(\saved[9] ),
    .S(net111),
    .X(_027_));
 sg13g2_mux2_1 _338_ (.A0(net23),
    .A1(\saved[10] ),
    .S(net111),
    .X(_026_));
 sg13g2_inv_1 _339_ (.Y(_151_),
    .A(ret_sampled));
 sg13g2_nor2_1 _340_ (.A(\state[0] ),
    .B(_084_),
    .Y(_152_));
 sg13g2_a21oi_1 _341_ (.A1(_152_),
    .A2(_085_),
    .Y(_153_),
    .B1(net157));
 sg13g2_a21oi_1 _342_ (.A1(_151_),
    .A2(_152_),
    .Y(_025_),
    .B1(_153_));
 sg13g2_mux2_1 _343_ (.A0(net28),
    .A1(\saved[15] ),
    .S(net111),
    .X(_024_));
 sg13g2_o21ai_1 _344_ (.B1(_151_),
    .Y(_154_),
    .A1(recal_pending),
    .A2(_085_));
 sg13g2_a21oi_1 _345_ (.A1(_151_),
    .A2(_106_),
    .Y(_155_),
    .B1(_080_));
 sg13g2_nor2_1 _346_ (.A(_152_),
    .B(_155_),
    .Y(_156_));
 sg13g2_a21oi_1 _347_ (.A1(_080_),
    .A2(_154_),
    .Y(_023_),
    .B1(_156_));
 sg13g2_nand3_1 _348_ (.B(_059_),
    .C(_065_),
    .A(\step[1] ),
    .Y(_157_));
 sg13g2_and2_1 _349_ (.A(\step[2] ),
    .B(_068_),
    .X(_158_));
 sg13g2_a22oi_1 _350_ (.Y(_022_),
    .B1(_158_),
    .B2(_074_),
    .A2(_157_),
    .A1(_037_));
 sg13g2_nand2_1 _351_ (.Y(_159_),
    .A(_071_),
    .B(_073_));
 sg13g2_inv_1 _352_ (.Y(_160_),
    .A(_033_));
 sg13g2_o21ai_1 _353_ (.B1(_160_),
    .Y(_161_),
    .A1(\step[0] ),
    .A2(_063_));
 sg13g2_a21oi_1 _354_ (.A1(_159_),
    .A2(_064_),
    .Y(_021_),
    .B1(_161_));
 sg13g2_a21oi_1 _355_ (.A1(_080_),
    .A2(_061_),
    .Y(_162_),
    .B1(_106_));
 sg13g2_nor2_1 _356_ (.A(\state[2] ),
    .B(_088_),
    .Y(_163_));
 sg13g2_a221oi_1 _357_ (.B2(_162_),
    .C1(_163_),
    .B1(_088_),
    .A1(_061_),
    .Y(_020_),
    .A2(_159_));
 sg13g2_and3_1 _358_ (.X(_164_),
    .A(net42),
    .B(net43),
    .C(net44));
 sg13g2_a21oi_1 _359_ (.A1(_164_),
    .A2(_065_),
    .Y(_165_),
    .B1(net45));
 sg13g2_nand2_1 _360_ (.Y(_166_),
    .A(_061_),
    .B(_064_));
 sg13g2_o21ai_1 _361_ (.B1(net158),
    .Y(_167_),
    .A1(_075_),
    .A2(_166_));
 sg13g2_o21ai_1 _362_ (.B1(_167_),
    .Y(_019_),
    .A1(_059_),
    .A2(_165_));
 sg13g2_nand3b_1 _363_ (.B(recalibrating),
    .C(net115),
    .Y(_168_),
    .A_N(net122));
 sg13g2_o21ai_1 _364_ (.B1(_168_),
    .Y(_169_),
    .A1(_082_),
    .A2(_154_));
 sg13g2_nand2b_1 _365_ (.Y(_170_),
    .B(_169_),
    .A_N(net114));
 sg13g2_o21ai_1 _366_ (.B1(_060_),
    .Y(_171_),
    .A1(net115),
    .A2(_084_));
 sg13g2_nand3_1 _367_ (.B(_170_),
    .C(_171_),
    .A(_088_),
    .Y(_172_));
 sg13g2_nand2_1 _368_ (.Y(_173_),
    .A(net122),
    .B(_170_));
 sg13g2_o21ai_1 _369_ (.B1(_173_),
    .Y(_018_),
    .A1(_079_),
    .A2(_172_));
 sg13g2_nand2_1 _370_ (.Y(_174_),
    .A(net43),
    .B(_094_));
 sg13g2_o21ai_1 _371_ (.B1(_096_),
    .Y(_175_),
    .A1(_077_),
    .A2(_174_));
 sg13g2_and2_1 _372_ (.A(_160_),
    .B(_175_),
    .X(_017_));
 sg13g2_mux2_1 _373_ (.A0(net24),
    .A1(\saved[11] ),
    .S(net111),
    .X(_016_));
 sg13g2_and2_1 _374_ (.A(net117),
    .B(net3),
    .X(net48));
 sg13g2_dfrbpq_1 \acode[0]$_DFFE_NN0P_  (.RESET_B(net124),
    .D(_010_),
    .Q(net42),
    .CLK(net156));
 sg13g2_dfrbpq_1 \acode[1]$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_009_),
    .Q(net43),
    .CLK(net155));
 sg13g2_dfrbpq_1 \acode[2]$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_017_),
    .Q(net44),
    .CLK(net154));
 sg13g2_dfrbpq_1 \cal_fail$_DFFE_NN0P_  (.RESET_B(net124),
    .D(_019_),
    .Q(net45),
    .CLK(net153));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_3_0__f_clk (.X(clknet_3_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_1__f_clk (.X(clknet_3_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_2__f_clk (.X(clknet_3_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_3__f_clk (.X(clknet_3_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_4__f_clk (.X(clknet_3_4__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_5__f_clk (.X(clknet_3_5__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_6__f_clk (.X(clknet_3_6__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_7__f_clk (.X(clknet_3_7__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_1 clkload0 (.A(clknet_3_1__leaf_clk));
 sg13g2_buf_1 clkload1 (.A(clknet_3_2__leaf_clk));
 sg13g2_buf_1 clkload2 (.A(clknet_3_3__leaf_clk));
 sg13g2_buf_1 clkload3 (.A(clknet_3_4__leaf_clk));
 sg13g2_buf_1 clkload4 (.A(clknet_3_5__leaf_clk));
 sg13g2_buf_1 clkload5 (.A(clknet_3_6__leaf_clk));
 sg13g2_buf_1 clkload6 (.A(clknet_3_7__leaf_clk));
 sg13g2_dlygate4sd3_1 hold158 (.A(recal_pending),
    .X(net157));
 sg13g2_dlygate4sd3_1 hold159 (.A(net45),
    .X(net158));
 sg13g2_buf_1 input1 (.A(a[0]),
    .X(net1));
 sg13g2_buf_1 input10 (.A(d[13]),
    .X(net10));
 sg13g2_buf_1 input11 (.A(d[14]),
    .X(net11));
 sg13g2_buf_1 input12 (.A(d[15]),
    .X(net12));
 sg13g2_buf_1 input13 (.A(d[1]),
    .X(net13));
 sg13g2_buf_1 input14 (.A(d[2]),
    .X(net14));
 sg13g2_buf_1 input15 (.A(d[3]),
    .X(net15));
 sg13g2_buf_1 input16 (.A(d[4]),
    .X(net16));
 sg13g2_buf_1 input17 (.A(d[5]),
    .X(net17));
 sg13g2_buf_1 input18 (.A(d[6]),
    .X(net18));
 sg13g2_buf_1 input19 (.A(d[7]),
    .X(net19));
 sg13g2_buf_1 input2 (.A(a[1]),
    .X(net2));
 sg13g2_buf_1 input20 (.A(d[8]),
    .X(net20));
 sg13g2_buf_1 input21 (.A(d[9]),
    .X(net21));
 sg13g2_buf_1 input22 (.A(q[0]),
    .X(net22));
 sg13g2_buf_1 input23 (.A(q[10]),
    .X(net23));
 sg13g2_buf_1 input24 (.A(q[11]),
    .X(net24));
 sg13g2_buf_1 input25 (.A(q[12]),
    .X(net25));
 sg13g2_buf_1 input26 (.A(q[13]),
    .X(net26));
 sg13g2_buf_1 input27 (.A(q[14]),
    .X(net27));
 sg13g2_buf_1 input28 (.A(q[15]),
    .X(net28));
 sg13g2_buf_1 input29 (.A(q[1]),
    .X(net29));
 sg13g2_buf_1 input3 (.A(a[2]),
    .X(net3));
 sg13g2_buf_1 input30 (.A(q[2]),
    .X(net30));
 sg13g2_buf_1 input31 (.A(q[3]),
    .X(net31));
 sg13g2_buf_1 input32 (.A(q[4]),
    .X(net32));
 sg13g2_buf_1 input33 (.A(q[5]),
    .X(net33));
 sg13g2_buf_1 input34 (.A(q[6]),
    .X(net34));
 sg13g2_buf_1 input35 (.A(q[7]),
    .X(net35));
 sg13g2_buf_1 input36 (.A(q[8]),
    .X(net36));
 sg13g2_buf_1 input37 (.A(q[9]),
    .X(net37));
 sg13g2_buf_1 input38 (.A(recal),
    .X(net38));
 sg13g2_buf_1 input39 (.A(ret),
    .X(net39));
 sg13g2_buf_1 input4 (.A(a[3]),
    .X(net4));
 sg13g2_buf_1 input40 (.A(rst_n),
    .X(net40));
 sg13g2_buf_1 input41 (.A(we),
    .X(net41));
 sg13g2_buf_1 input5 (.A(ce),
    .X(net5));
 sg13g2_buf_1 input6 (.A(d[0]),
    .X(net6));
 sg13g2_buf_1 input7 (.A(d[10]),
    .X(net7));
 sg13g2_buf_1 input8 (.A(d[11]),
    .X(net8));
 sg13g2_buf_1 input9 (.A(d[12]),
    .X(net9));
 sg13g2_buf_1 output42 (.A(net42),
    .X(acode[0]));
 sg13g2_buf_1 output43 (.A(net43),
    .X(acode[1]));
 sg13g2_buf_1 output44 (.A(net44),
    .X(acode[2]));
 sg13g2_buf_1 output45 (.A(net45),
    .X(cal_fail));
 sg13g2_buf_1 output46 (.A(net46),
    .X(core_a[0]));
 sg13g2_buf_1 output47 (.A(net47),
    .X(core_a[1]));
 sg13g2_buf_1 output48 (.A(net48),
    .X(core_a[2]));
 sg13g2_buf_1 output49 (.A(net49),
    .X(core_a[3]));
 sg13g2_buf_1 output50 (.A(net50),
    .X(core_cal));
 sg13g2_buf_1 output51 (.A(net51),
    .X(core_ce));
 sg13g2_buf_1 output52 (.A(net52),
    .X(core_d[0]));
 sg13g2_buf_1 output53 (.A(net53),
    .X(core_d[10]));
 sg13g2_buf_1 output54 (.A(net54),
    .X(core_d[11]));
 sg13g2_buf_1 output55 (.A(net55),
    .X(core_d[12]));
 sg13g2_buf_1 output56 (.A(net56),
    .X(core_d[13]));
 sg13g2_buf_1 output57 (.A(net57),
    .X(core_d[14]));
 sg13g2_buf_1 output58 (.A(net58),
    .X(core_d[15]));
 sg13g2_buf_1 output59 (.A(net59),
    .X(core_d[1]));
 sg13g2_buf_1 output60 (.A(net60),
    .X(core_d[2]));
 sg13g2_buf_1 output61 (.A(net61),
    .X(core_d[3]));
 sg13g2_buf_1 output62 (.A(net62),
    .X(core_d[4]));
 sg13g2_buf_1 output63 (.A(net63),
    .X(core_d[5]));
 sg13g2_buf_1 output64 (.A(net64),
    .X(core_d[6]));
 sg13g2_buf_1 output65 (.A(net65),
    .X(core_d[7]));
 sg13g2_buf_1 output66 (.A(net66),
    .X(core_d[8]));
 sg13g2_buf_1 output67 (.A(net67),
    .X(core_d[9]));
 sg13g2_buf_1 output68 (.A(net39),
    .X(core_ret));
 sg13g2_buf_1 output69 (.A(net68),
    .X(core_we));
 sg13g2_buf_1 output70 (.A(net117),
    .X(ready));
 sg13g2_buf_1 place111 (.A(_034_),
    .X(net110));
 sg13g2_buf_1 place112 (.A(_034_),
    .X(net111));
 sg13g2_buf_1 place113 (.A(_112_),
    .X(net112));
 sg13g2_buf_1 place114 (.A(_106_),
    .X(net113));
 sg13g2_buf_1 place115 (.A(\state[1] ),
    .X(net114));
 sg13g2_buf_1 place116 (.A(\state[0] ),
    .X(net115));
 sg13g2_buf_1 place117 (.A(net117),
    .X(net116));
 sg13g2_buf_1 place118 (.A(net69),
    .X(net117));
 sg13g2_buf_1 place119 (.A(net119),
    .X(net118));
 sg13g2_buf_1 place120 (.A(net121),
    .X(net119));
 sg13g2_buf_1 place121 (.A(net121),
    .X(net120));
 sg13g2_buf_1 place122 (.A(net69),
    .X(net121));
 sg13g2_buf_1 place123 (.A(net69),
    .X(net122));
 sg13g2_buf_1 place124 (.A(net124),
    .X(net123));
 sg13g2_buf_1 place125 (.A(net126),
    .X(net124));
 sg13g2_buf_1 place126 (.A(net126),
    .X(net125));
 sg13g2_buf_1 place127 (.A(net40),
    .X(net126));
 sg13g2_dfrbpq_1 \ready$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_018_),
    .Q(net69),
    .CLK(net152));
 sg13g2_dfrbpq_1 \recal_pending$_DFFE_NN0P_  (.RESET_B(net40),
    .D(_025_),
    .Q(recal_pending),
    .CLK(net151));
 sg13g2_dfrbpq_1 \recal_sampled$_DFF_PN0_  (.RESET_B(net40),
    .D(net38),
    .Q(recal_sampled),
    .CLK(clknet_3_0__leaf_clk));
 sg13g2_dfrbpq_1 \recal_seen$_DFF_NN0_  (.RESET_B(net40),
    .D(recal_sampled),
    .Q(recal_seen),
    .CLK(net150));
 sg13g2_dfrbpq_1 \recalibrating$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_023_),
    .Q(recalibrating),
    .CLK(net149));
 sg13g2_dfrbpq_1 \ret_sampled$_DFF_PN0_  (.RESET_B(net40),
    .D(net39),
    .Q(ret_sampled),
    .CLK(clknet_3_0__leaf_clk));
 sg13g2_dfrbpq_1 \saved[0]$_DFFE_NN0P_  (.RESET_B(net126),
    .D(_007_),
    .Q(\saved[0] ),
    .CLK(net148));
 sg13g2_dfrbpq_1 \saved[10]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_026_),
    .Q(\saved[10] ),
    .CLK(net147));
 sg13g2_dfrbpq_1 \saved[11]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_016_),
    .Q(\saved[11] ),
    .CLK(net146));
 sg13g2_dfrbpq_1 \saved[12]$_DFFE_NN0P_  (.RESET_B(net126),
    .D(_015_),
    .Q(\saved[12] ),
    .CLK(net145));
 sg13g2_dfrbpq_1 \saved[13]$_DFFE_NN0P_  (.RESET_B(net126),
    .D(_014_),
    .Q(\saved[13] ),
    .CLK(net144));
 sg13g2_dfrbpq_1 \saved[14]$_DFFE_NN0P_  (.RESET_B(net126),
    .D(_013_),
    .Q(\saved[14] ),
    .CLK(net143));
 sg13g2_dfrbpq_1 \saved[15]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_024_),
    .Q(\saved[15] ),
    .CLK(net142));
 sg13g2_dfrbpq_1 \saved[1]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_006_),
    .Q(\saved[1] ),
    .CLK(net141));
 sg13g2_dfrbpq_1 \saved[2]$_DFFE_NN0P_  (.RESET_B(net124),
    .D(_005_),
    .Q(\saved[2] ),
    .CLK(net140));
 sg13g2_dfrbpq_1 \saved[3]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_004_),
    .Q(\saved[3] ),
    .CLK(net139));
 sg13g2_dfrbpq_1 \saved[4]$_DFFE_NN0P_  (.RESET_B(net124),
    .D(_003_),
    .Q(\saved[4] ),
    .CLK(net138));
 sg13g2_dfrbpq_1 \saved[5]$_DFFE_NN0P_  (.RESET_B(net126),
    .D(_002_),
    .Q(\saved[5] ),
    .CLK(net137));
 sg13g2_dfrbpq_1 \saved[6]$_DFFE_NN0P_  (.RESET_B(net126),
    .D(_001_),
    .Q(\saved[6] ),
    .CLK(net136));
 sg13g2_dfrbpq_1 \saved[7]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_029_),
    .Q(\saved[7] ),
    .CLK(net135));
 sg13g2_dfrbpq_1 \saved[8]$_DFFE_NN0P_  (.RESET_B(net124),
    .D(_028_),
    .Q(\saved[8] ),
    .CLK(net134));
 sg13g2_dfrbpq_1 \saved[9]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_027_),
    .Q(\saved[9] ),
    .CLK(net133));
 sg13g2_dfrbpq_1 \state[0]$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_008_),
    .Q(\state[0] ),
    .CLK(net132));
 sg13g2_dfrbpq_1 \state[1]$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_011_),
    .Q(\state[1] ),
    .CLK(net131));
 sg13g2_dfrbpq_1 \state[2]$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_020_),
    .Q(\state[2] ),
    .CLK(net130));
 sg13g2_dfrbpq_1 \step[0]$_DFFE_NN0P_  (.RESET_B(net125),
    .D(_021_),
    .Q(\step[0] ),
    .CLK(net129));
 sg13g2_dfrbpq_1 \step[1]$_DFFE_NN0P_  (.RESET_B(net124),
    .D(_012_),
    .Q(\step[1] ),
    .CLK(net128));
 sg13g2_dfrbpq_1 \step[2]$_DFFE_NN0P_  (.RESET_B(net124),
    .D(_022_),
    .Q(\step[2] ),
    .CLK(net127));
endmodule
