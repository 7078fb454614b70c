// Routed netlist of sram_cal_ctrl, written by the kit's ORFS flow (6_final.v) through scripts/ctrl_flow.py.
// Renewed by `make ctrl_netlist`; not edited by hand.
module sram_cal_ctrl (cal_fail,
    ce,
    clk,
    core_cal,
    core_ce,
    core_we,
    ready,
    recal,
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
 output core_we;
 output ready;
 input recal;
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
 wire _032_;
 wire _033_;
 wire _035_;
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
 wire _082_;
 wire _083_;
 wire _084_;
 wire _085_;
 wire _086_;
 wire _087_;
 wire _089_;
 wire _090_;
 wire _091_;
 wire _092_;
 wire _093_;
 wire _094_;
 wire _095_;
 wire _097_;
 wire _099_;
 wire _100_;
 wire _102_;
 wire _103_;
 wire _104_;
 wire _105_;
 wire _106_;
 wire _107_;
 wire _108_;
 wire _109_;
 wire _110_;
 wire _112_;
 wire _113_;
 wire _114_;
 wire _115_;
 wire _116_;
 wire _117_;
 wire _118_;
 wire _119_;
 wire _120_;
 wire _121_;
 wire _122_;
 wire _123_;
 wire _124_;
 wire _125_;
 wire _126_;
 wire _127_;
 wire _128_;
 wire _129_;
 wire _130_;
 wire _131_;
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
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net41;
 wire net42;
 wire net43;
 wire net44;
 wire net5;
 wire net45;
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
 wire net68;
 wire net38;
 wire recal_sampled;
 wire recal_seen;
 wire recalibrating;
 wire net39;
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
 wire net40;
 wire net109;
 wire net111;
 wire net115;
 wire net112;
 wire net113;
 wire net114;
 wire net130;
 wire net129;
 wire net127;
 wire net126;
 wire net125;
 wire net131;
 wire net124;
 wire net128;
 wire net110;
 wire net107;
 wire net119;
 wire net117;
 wire net118;
 wire net108;
 wire net116;
 wire net120;
 wire net121;
 wire net122;
 wire net123;
 wire net132;
 wire net133;
 wire net134;
 wire net135;
 wire net136;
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
 wire clknet_3_0__leaf_clk;
 wire clknet_3_1__leaf_clk;
 wire clknet_3_2__leaf_clk;
 wire clknet_3_3__leaf_clk;
 wire clknet_3_4__leaf_clk;
 wire clknet_3_5__leaf_clk;
 wire clknet_3_6__leaf_clk;
 wire clknet_3_7__leaf_clk;
 wire net153;

 sg13g2_nand2b_1 _164_ (.Y(_032_),
    .B(net112),
    .A_N(net111));
 sg13g2_nor2_2 _165_ (.A(net113),
    .B(_032_),
    .Y(_033_));
 sg13g2_mux2_1 _167_ (.A0(\saved[4] ),
    .A1(net32),
    .S(net110),
    .X(_015_));
 sg13g2_mux2_1 _168_ (.A0(\saved[5] ),
    .A1(net33),
    .S(net109),
    .X(_014_));
 sg13g2_mux2_1 _169_ (.A0(\saved[6] ),
    .A1(net34),
    .S(net109),
    .X(_013_));
 sg13g2_mux2_1 _170_ (.A0(\saved[7] ),
    .A1(net35),
    .S(net109),
    .X(_012_));
 sg13g2_mux2_1 _171_ (.A0(\saved[8] ),
    .A1(net36),
    .S(net110),
    .X(_011_));
 sg13g2_mux2_1 _172_ (.A0(\saved[9] ),
    .A1(net37),
    .S(net110),
    .X(_010_));
 sg13g2_mux2_1 _173_ (.A0(\saved[10] ),
    .A1(net23),
    .S(net110),
    .X(_009_));
 sg13g2_mux2_1 _174_ (.A0(\saved[11] ),
    .A1(net24),
    .S(net110),
    .X(_008_));
 sg13g2_mux2_1 _175_ (.A0(\saved[12] ),
    .A1(net25),
    .S(_033_),
    .X(_007_));
 sg13g2_mux2_1 _176_ (.A0(\saved[13] ),
    .A1(net26),
    .S(net110),
    .X(_006_));
 sg13g2_mux2_1 _177_ (.A0(\saved[14] ),
    .A1(net27),
    .S(net110),
    .X(_005_));
 sg13g2_nor2b_1 _178_ (.A(\state[2] ),
    .B_N(\state[0] ),
    .Y(_035_));
 sg13g2_nand2b_1 _179_ (.Y(_036_),
    .B(_035_),
    .A_N(net112));
 sg13g2_nor2b_1 _180_ (.A(net23),
    .B_N(net24),
    .Y(_037_));
 sg13g2_nor2b_1 _181_ (.A(net36),
    .B_N(net37),
    .Y(_038_));
 sg13g2_nor2b_1 _182_ (.A(net27),
    .B_N(net31),
    .Y(_039_));
 sg13g2_nor2b_1 _183_ (.A(net32),
    .B_N(net26),
    .Y(_040_));
 sg13g2_nand4_1 _184_ (.B(_038_),
    .C(_039_),
    .A(_037_),
    .Y(_041_),
    .D(_040_));
 sg13g2_nand2b_1 _185_ (.Y(_042_),
    .B(net28),
    .A_N(net22));
 sg13g2_nand2b_1 _186_ (.Y(_043_),
    .B(net29),
    .A_N(net30));
 sg13g2_inv_1 _187_ (.Y(_044_),
    .A(net34));
 sg13g2_nand2b_1 _188_ (.Y(_045_),
    .B(\step[1] ),
    .A_N(\step[2] ));
 sg13g2_nor2b_1 _189_ (.A(net25),
    .B_N(net35),
    .Y(_046_));
 sg13g2_nand4_1 _190_ (.B(_044_),
    .C(_045_),
    .A(net33),
    .Y(_047_),
    .D(_046_));
 sg13g2_nor4_1 _191_ (.A(_041_),
    .B(_042_),
    .C(_043_),
    .D(_047_),
    .Y(_048_));
 sg13g2_nor2_2 _192_ (.A(\state[0] ),
    .B(\state[2] ),
    .Y(_049_));
 sg13g2_nand3b_1 _193_ (.B(\step[2] ),
    .C(\step[0] ),
    .Y(_050_),
    .A_N(\step[1] ));
 sg13g2_nor2b_1 _194_ (.A(_049_),
    .B_N(_050_),
    .Y(_051_));
 sg13g2_nand2b_1 _195_ (.Y(_052_),
    .B(net25),
    .A_N(net35));
 sg13g2_or4_1 _196_ (.A(net33),
    .B(_044_),
    .C(_045_),
    .D(_052_),
    .X(_053_));
 sg13g2_nor2b_1 _197_ (.A(_053_),
    .B_N(_051_),
    .Y(_054_));
 sg13g2_nor2b_1 _198_ (.A(net24),
    .B_N(net23),
    .Y(_055_));
 sg13g2_nor2b_1 _199_ (.A(net37),
    .B_N(net36),
    .Y(_056_));
 sg13g2_nor2b_1 _200_ (.A(net31),
    .B_N(net27),
    .Y(_057_));
 sg13g2_nor2b_1 _201_ (.A(net26),
    .B_N(net32),
    .Y(_058_));
 sg13g2_nand4_1 _202_ (.B(_056_),
    .C(_057_),
    .A(_055_),
    .Y(_059_),
    .D(_058_));
 sg13g2_inv_1 _203_ (.Y(_060_),
    .A(net29));
 sg13g2_inv_1 _204_ (.Y(_061_),
    .A(net28));
 sg13g2_nand4_1 _205_ (.B(net30),
    .C(net22),
    .A(_060_),
    .Y(_062_),
    .D(_061_));
 sg13g2_nor2_1 _206_ (.A(_059_),
    .B(_062_),
    .Y(_063_));
 sg13g2_nand2b_1 _207_ (.Y(_064_),
    .B(\step[0] ),
    .A_N(net112));
 sg13g2_and3_1 _208_ (.X(_065_),
    .A(net42),
    .B(net43),
    .C(net41));
 sg13g2_nor3_1 _209_ (.A(net111),
    .B(_064_),
    .C(_065_),
    .Y(_066_));
 sg13g2_nor2_1 _210_ (.A(_049_),
    .B(_066_),
    .Y(_067_));
 sg13g2_a221oi_1 _211_ (.B2(_063_),
    .C1(_067_),
    .B1(_054_),
    .A1(_048_),
    .Y(_068_),
    .A2(_051_));
 sg13g2_o21ai_1 _212_ (.B1(_068_),
    .Y(_069_),
    .A1(net41),
    .A2(_036_));
 sg13g2_inv_1 _213_ (.Y(_070_),
    .A(net41));
 sg13g2_nor3_1 _214_ (.A(net42),
    .B(_070_),
    .C(_036_),
    .Y(_071_));
 sg13g2_and2_1 _215_ (.A(_068_),
    .B(_071_),
    .X(_072_));
 sg13g2_a21o_1 _216_ (.A2(_069_),
    .A1(net42),
    .B1(_072_),
    .X(_004_));
 sg13g2_or4_1 _217_ (.A(_041_),
    .B(_042_),
    .C(_043_),
    .D(_047_),
    .X(_073_));
 sg13g2_or3_1 _218_ (.A(_059_),
    .B(_062_),
    .C(_053_),
    .X(_074_));
 sg13g2_nand2_2 _219_ (.Y(_075_),
    .A(_073_),
    .B(_074_));
 sg13g2_nand2b_1 _220_ (.Y(_076_),
    .B(net113),
    .A_N(net111));
 sg13g2_nor2_1 _221_ (.A(_076_),
    .B(_064_),
    .Y(_077_));
 sg13g2_a21oi_1 _222_ (.A1(_077_),
    .A2(_065_),
    .Y(_078_),
    .B1(net44));
 sg13g2_or2_1 _223_ (.X(_079_),
    .B(_064_),
    .A(_076_));
 sg13g2_o21ai_1 _224_ (.B1(net153),
    .Y(_080_),
    .A1(_079_),
    .A2(_050_));
 sg13g2_o21ai_1 _225_ (.B1(_080_),
    .Y(_003_),
    .A1(_075_),
    .A2(_078_));
 sg13g2_inv_1 _227_ (.Y(_082_),
    .A(net114));
 sg13g2_nor2b_1 _228_ (.A(recalibrating),
    .B_N(\step[0] ),
    .Y(_083_));
 sg13g2_nand2_1 _229_ (.Y(_084_),
    .A(_065_),
    .B(_083_));
 sg13g2_nand2b_1 _230_ (.Y(_085_),
    .B(_083_),
    .A_N(_050_));
 sg13g2_mux2_1 _231_ (.A0(_084_),
    .A1(_085_),
    .S(_075_),
    .X(_086_));
 sg13g2_nor2_1 _232_ (.A(net114),
    .B(net112),
    .Y(_087_));
 sg13g2_inv_1 _234_ (.Y(_089_),
    .A(recal_sampled));
 sg13g2_nand2b_1 _235_ (.Y(_090_),
    .B(net111),
    .A_N(net112));
 sg13g2_nor3_1 _236_ (.A(recal_seen),
    .B(_089_),
    .C(_090_),
    .Y(_091_));
 sg13g2_inv_1 _237_ (.Y(_092_),
    .A(_091_));
 sg13g2_a21oi_1 _238_ (.A1(net114),
    .A2(_092_),
    .Y(_093_),
    .B1(net113));
 sg13g2_a221oi_1 _239_ (.B2(_087_),
    .C1(_093_),
    .B1(_086_),
    .A1(_082_),
    .Y(_002_),
    .A2(net111));
 sg13g2_inv_1 _240_ (.Y(_094_),
    .A(net43));
 sg13g2_nand3_1 _241_ (.B(net41),
    .C(_068_),
    .A(net42),
    .Y(_095_));
 sg13g2_a21oi_1 _242_ (.A1(_094_),
    .A2(_095_),
    .Y(_001_),
    .B1(_049_));
 sg13g2_and2_1 _244_ (.A(net116),
    .B(net3),
    .X(net47));
 sg13g2_and2_1 _245_ (.A(net119),
    .B(net1),
    .X(net45));
 sg13g2_and2_1 _246_ (.A(\state[1] ),
    .B(_035_),
    .X(_097_));
 sg13g2_nor2_1 _248_ (.A(_045_),
    .B(_097_),
    .Y(_099_));
 sg13g2_a21oi_1 _249_ (.A1(\saved[14] ),
    .A2(net108),
    .Y(_100_),
    .B1(_099_));
 sg13g2_nand2_1 _251_ (.Y(_102_),
    .A(net119),
    .B(net11));
 sg13g2_o21ai_1 _252_ (.B1(_102_),
    .Y(net56),
    .A1(net119),
    .A2(_100_));
 sg13g2_nand2_2 _253_ (.Y(_103_),
    .A(\state[1] ),
    .B(_035_));
 sg13g2_nand2b_1 _254_ (.Y(_104_),
    .B(_103_),
    .A_N(_045_));
 sg13g2_o21ai_1 _255_ (.B1(_104_),
    .Y(_105_),
    .A1(\saved[13] ),
    .A2(net107));
 sg13g2_nand2_1 _256_ (.Y(_106_),
    .A(net117),
    .B(net10));
 sg13g2_o21ai_1 _257_ (.B1(_106_),
    .Y(net55),
    .A1(net117),
    .A2(_105_));
 sg13g2_a21oi_1 _258_ (.A1(\saved[12] ),
    .A2(net108),
    .Y(_107_),
    .B1(_099_));
 sg13g2_nand2_1 _259_ (.Y(_108_),
    .A(net116),
    .B(net9));
 sg13g2_o21ai_1 _260_ (.B1(_108_),
    .Y(net54),
    .A1(net116),
    .A2(_107_));
 sg13g2_o21ai_1 _261_ (.B1(_104_),
    .Y(_109_),
    .A1(\saved[11] ),
    .A2(net107));
 sg13g2_nand2_1 _262_ (.Y(_110_),
    .A(net118),
    .B(net8));
 sg13g2_o21ai_1 _263_ (.B1(_110_),
    .Y(net53),
    .A1(net118),
    .A2(_109_));
 sg13g2_a21oi_1 _265_ (.A1(\saved[10] ),
    .A2(net108),
    .Y(_112_),
    .B1(_099_));
 sg13g2_nand2_1 _266_ (.Y(_113_),
    .A(net119),
    .B(net7));
 sg13g2_o21ai_1 _267_ (.B1(_113_),
    .Y(net52),
    .A1(net118),
    .A2(_112_));
 sg13g2_o21ai_1 _268_ (.B1(_104_),
    .Y(_114_),
    .A1(\saved[9] ),
    .A2(net107));
 sg13g2_nand2_1 _269_ (.Y(_115_),
    .A(net117),
    .B(net21));
 sg13g2_o21ai_1 _270_ (.B1(_115_),
    .Y(net66),
    .A1(net117),
    .A2(_114_));
 sg13g2_a21oi_1 _271_ (.A1(\saved[8] ),
    .A2(net108),
    .Y(_116_),
    .B1(_099_));
 sg13g2_nand2_1 _272_ (.Y(_117_),
    .A(net119),
    .B(net20));
 sg13g2_o21ai_1 _273_ (.B1(_117_),
    .Y(net65),
    .A1(net118),
    .A2(_116_));
 sg13g2_o21ai_1 _274_ (.B1(_104_),
    .Y(_118_),
    .A1(\saved[7] ),
    .A2(net107));
 sg13g2_nand2_1 _275_ (.Y(_119_),
    .A(net117),
    .B(net19));
 sg13g2_o21ai_1 _276_ (.B1(_119_),
    .Y(net64),
    .A1(net117),
    .A2(_118_));
 sg13g2_a21oi_1 _277_ (.A1(\saved[6] ),
    .A2(net108),
    .Y(_120_),
    .B1(_099_));
 sg13g2_nand2_1 _278_ (.Y(_121_),
    .A(net116),
    .B(net18));
 sg13g2_o21ai_1 _279_ (.B1(_121_),
    .Y(net63),
    .A1(net116),
    .A2(_120_));
 sg13g2_o21ai_1 _280_ (.B1(_104_),
    .Y(_122_),
    .A1(\saved[5] ),
    .A2(net107));
 sg13g2_nand2_1 _281_ (.Y(_123_),
    .A(net118),
    .B(net17));
 sg13g2_o21ai_1 _282_ (.B1(_123_),
    .Y(net62),
    .A1(net117),
    .A2(_122_));
 sg13g2_a21oi_1 _283_ (.A1(\saved[4] ),
    .A2(net108),
    .Y(_124_),
    .B1(_099_));
 sg13g2_nand2_1 _284_ (.Y(_125_),
    .A(net119),
    .B(net16));
 sg13g2_o21ai_1 _285_ (.B1(_125_),
    .Y(net61),
    .A1(net118),
    .A2(_124_));
 sg13g2_o21ai_1 _286_ (.B1(_104_),
    .Y(_126_),
    .A1(\saved[15] ),
    .A2(net107));
 sg13g2_nand2_1 _287_ (.Y(_127_),
    .A(net68),
    .B(net12));
 sg13g2_o21ai_1 _288_ (.B1(_127_),
    .Y(net57),
    .A1(net116),
    .A2(_126_));
 sg13g2_o21ai_1 _289_ (.B1(_104_),
    .Y(_128_),
    .A1(\saved[3] ),
    .A2(net107));
 sg13g2_nand2_1 _290_ (.Y(_129_),
    .A(net118),
    .B(net15));
 sg13g2_o21ai_1 _291_ (.B1(_129_),
    .Y(net60),
    .A1(net117),
    .A2(_128_));
 sg13g2_a21oi_1 _292_ (.A1(\saved[2] ),
    .A2(net108),
    .Y(_130_),
    .B1(_099_));
 sg13g2_nand2_1 _293_ (.Y(_131_),
    .A(net115),
    .B(net14));
 sg13g2_o21ai_1 _294_ (.B1(_131_),
    .Y(net59),
    .A1(net115),
    .A2(_130_));
 sg13g2_o21ai_1 _295_ (.B1(_104_),
    .Y(_132_),
    .A1(\saved[1] ),
    .A2(net107));
 sg13g2_nand2_1 _296_ (.Y(_133_),
    .A(net115),
    .B(net13));
 sg13g2_o21ai_1 _297_ (.B1(_133_),
    .Y(net58),
    .A1(net115),
    .A2(_132_));
 sg13g2_a21oi_1 _298_ (.A1(\saved[0] ),
    .A2(net108),
    .Y(_134_),
    .B1(_099_));
 sg13g2_nand2_1 _299_ (.Y(_135_),
    .A(net116),
    .B(net6));
 sg13g2_o21ai_1 _300_ (.B1(_135_),
    .Y(net51),
    .A1(net116),
    .A2(_134_));
 sg13g2_inv_1 _301_ (.Y(_136_),
    .A(net40));
 sg13g2_nand3_1 _302_ (.B(_035_),
    .C(_064_),
    .A(_082_),
    .Y(_137_));
 sg13g2_o21ai_1 _303_ (.B1(_137_),
    .Y(net67),
    .A1(_082_),
    .A2(_136_));
 sg13g2_nor2_1 _304_ (.A(net114),
    .B(_036_),
    .Y(net49));
 sg13g2_inv_1 _305_ (.Y(_138_),
    .A(net5));
 sg13g2_nor3_1 _306_ (.A(net114),
    .B(\state[0] ),
    .C(net112),
    .Y(_139_));
 sg13g2_a21oi_1 _307_ (.A1(net115),
    .A2(_138_),
    .Y(net50),
    .B1(_139_));
 sg13g2_and2_1 _308_ (.A(net68),
    .B(net4),
    .X(net48));
 sg13g2_inv_1 _309__124 (.Y(net124),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _309__125 (.Y(net125),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _309__126 (.Y(net126),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _309__127 (.Y(net127),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _309__128 (.Y(net128),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _309__129 (.Y(net129),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _309__130 (.Y(net130),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 _309__131 (.Y(net131),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 _309__132 (.Y(net132),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _309__133 (.Y(net133),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _309__134 (.Y(net134),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _309__135 (.Y(net135),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _309__136 (.Y(net136),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 _309__137 (.Y(net137),
    .A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 _309__138 (.Y(net138),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _309__139 (.Y(net139),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _309__140 (.Y(net140),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _309__141 (.Y(net141),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 _309__142 (.Y(net142),
    .A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 _309__143 (.Y(net143),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 _309__144 (.Y(net144),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 _309__145 (.Y(net145),
    .A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 _309__146 (.Y(net146),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _309__147 (.Y(net147),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 _309__148 (.Y(net148),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _309__149 (.Y(net149),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 _309__150 (.Y(net150),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 _309__151 (.Y(net151),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 _309__152 (.Y(net152),
    .A(clknet_3_5__leaf_clk));
 sg13g2_mux2_1 _310_ (.A0(\saved[15] ),
    .A1(net28),
    .S(net109),
    .X(_028_));
 sg13g2_inv_1 _311_ (.Y(_140_),
    .A(recalibrating));
 sg13g2_nand2_1 _312_ (.Y(_141_),
    .A(recalibrating),
    .B(_032_));
 sg13g2_a22oi_1 _313_ (.Y(_027_),
    .B1(_141_),
    .B2(net113),
    .A2(_092_),
    .A1(_140_));
 sg13g2_nand3_1 _314_ (.B(net43),
    .C(net41),
    .A(net42),
    .Y(_142_));
 sg13g2_mux2_1 _315_ (.A0(\step[1] ),
    .A1(_142_),
    .S(_073_),
    .X(_143_));
 sg13g2_a21oi_1 _316_ (.A1(net113),
    .A2(_064_),
    .Y(_144_),
    .B1(net111));
 sg13g2_o21ai_1 _317_ (.B1(_144_),
    .Y(_145_),
    .A1(_079_),
    .A2(_143_));
 sg13g2_nor2_1 _318_ (.A(_079_),
    .B(_074_),
    .Y(_146_));
 sg13g2_a21o_1 _319_ (.A2(_145_),
    .A1(\step[2] ),
    .B1(_146_),
    .X(_026_));
 sg13g2_mux2_2 _320_ (.A0(_142_),
    .A1(_050_),
    .S(_075_),
    .X(_147_));
 sg13g2_nor2_1 _321_ (.A(net112),
    .B(net111),
    .Y(_148_));
 sg13g2_inv_1 _322_ (.Y(_149_),
    .A(_049_));
 sg13g2_o21ai_1 _323_ (.B1(_149_),
    .Y(_150_),
    .A1(\step[0] ),
    .A2(_148_));
 sg13g2_a21oi_1 _324_ (.A1(_144_),
    .A2(_147_),
    .Y(_025_),
    .B1(_150_));
 sg13g2_nor2b_1 _325_ (.A(net112),
    .B_N(net113),
    .Y(_151_));
 sg13g2_inv_1 _326_ (.Y(_152_),
    .A(recal_seen));
 sg13g2_a21oi_1 _327_ (.A1(_152_),
    .A2(recal_sampled),
    .Y(_153_),
    .B1(_090_));
 sg13g2_nor2_1 _328_ (.A(\state[0] ),
    .B(_153_),
    .Y(_154_));
 sg13g2_a221oi_1 _329_ (.B2(_151_),
    .C1(_154_),
    .B1(_086_),
    .A1(\state[0] ),
    .Y(_024_),
    .A2(net111));
 sg13g2_a21o_1 _330_ (.A2(_086_),
    .A1(_148_),
    .B1(_049_),
    .X(_023_));
 sg13g2_nand2_1 _331_ (.Y(_155_),
    .A(recalibrating),
    .B(_077_));
 sg13g2_nand2b_1 _332_ (.Y(_156_),
    .B(_091_),
    .A_N(net113));
 sg13g2_o21ai_1 _333_ (.B1(_156_),
    .Y(_022_),
    .A1(_147_),
    .A2(_155_));
 sg13g2_and3_1 _334_ (.X(_157_),
    .A(_077_),
    .B(_050_),
    .C(_075_));
 sg13g2_nand2_1 _335_ (.Y(_158_),
    .A(_077_),
    .B(_065_));
 sg13g2_o21ai_1 _336_ (.B1(_144_),
    .Y(_159_),
    .A1(_075_),
    .A2(_158_));
 sg13g2_mux2_2 _337_ (.A0(_157_),
    .A1(_159_),
    .S(\step[1] ),
    .X(_021_));
 sg13g2_nor2_1 _338_ (.A(net41),
    .B(_036_),
    .Y(_160_));
 sg13g2_mux2_2 _339_ (.A0(net41),
    .A1(_160_),
    .S(_068_),
    .X(_020_));
 sg13g2_mux2_1 _340_ (.A0(\saved[0] ),
    .A1(net22),
    .S(net109),
    .X(_019_));
 sg13g2_mux2_1 _341_ (.A0(\saved[1] ),
    .A1(net29),
    .S(net109),
    .X(_018_));
 sg13g2_mux2_1 _342_ (.A0(\saved[2] ),
    .A1(net30),
    .S(net109),
    .X(_017_));
 sg13g2_mux2_1 _343_ (.A0(\saved[3] ),
    .A1(net31),
    .S(net110),
    .X(_016_));
 sg13g2_and2_1 _344_ (.A(net119),
    .B(net2),
    .X(net46));
 sg13g2_dfrbpq_1 \acode[0]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_020_),
    .Q(net41),
    .CLK(net152));
 sg13g2_dfrbpq_1 \acode[1]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_004_),
    .Q(net42),
    .CLK(net151));
 sg13g2_dfrbpq_1 \acode[2]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_001_),
    .Q(net43),
    .CLK(net150));
 sg13g2_dfrbpq_1 \cal_fail$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_003_),
    .Q(net44),
    .CLK(net149));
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
 sg13g2_inv_1 clkload0 (.A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_3_7__leaf_clk));
 sg13g2_dlygate4sd3_1 hold153 (.A(net44),
    .X(net153));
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
 sg13g2_buf_1 input39 (.A(rst_n),
    .X(net39));
 sg13g2_buf_1 input4 (.A(a[3]),
    .X(net4));
 sg13g2_buf_1 input40 (.A(we),
    .X(net40));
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
 sg13g2_buf_1 output41 (.A(net41),
    .X(acode[0]));
 sg13g2_buf_1 output42 (.A(net42),
    .X(acode[1]));
 sg13g2_buf_1 output43 (.A(net43),
    .X(acode[2]));
 sg13g2_buf_1 output44 (.A(net44),
    .X(cal_fail));
 sg13g2_buf_1 output45 (.A(net45),
    .X(core_a[0]));
 sg13g2_buf_1 output46 (.A(net46),
    .X(core_a[1]));
 sg13g2_buf_1 output47 (.A(net47),
    .X(core_a[2]));
 sg13g2_buf_1 output48 (.A(net48),
    .X(core_a[3]));
 sg13g2_buf_1 output49 (.A(net49),
    .X(core_cal));
 sg13g2_buf_1 output50 (.A(net50),
    .X(core_ce));
 sg13g2_buf_1 output51 (.A(net51),
    .X(core_d[0]));
 sg13g2_buf_1 output52 (.A(net52),
    .X(core_d[10]));
 sg13g2_buf_1 output53 (.A(net53),
    .X(core_d[11]));
 sg13g2_buf_1 output54 (.A(net54),
    .X(core_d[12]));
 sg13g2_buf_1 output55 (.A(net55),
    .X(core_d[13]));
 sg13g2_buf_1 output56 (.A(net56),
    .X(core_d[14]));
 sg13g2_buf_1 output57 (.A(net57),
    .X(core_d[15]));
 sg13g2_buf_1 output58 (.A(net58),
    .X(core_d[1]));
 sg13g2_buf_1 output59 (.A(net59),
    .X(core_d[2]));
 sg13g2_buf_1 output60 (.A(net60),
    .X(core_d[3]));
 sg13g2_buf_1 output61 (.A(net61),
    .X(core_d[4]));
 sg13g2_buf_1 output62 (.A(net62),
    .X(core_d[5]));
 sg13g2_buf_1 output63 (.A(net63),
    .X(core_d[6]));
 sg13g2_buf_1 output64 (.A(net64),
    .X(core_d[7]));
 sg13g2_buf_1 output65 (.A(net65),
    .X(core_d[8]));
 sg13g2_buf_1 output66 (.A(net66),
    .X(core_d[9]));
 sg13g2_buf_1 output67 (.A(net67),
    .X(core_we));
 sg13g2_buf_1 output68 (.A(net115),
    .X(ready));
 sg13g2_buf_1 place107 (.A(_103_),
    .X(net107));
 sg13g2_buf_1 place108 (.A(_097_),
    .X(net108));
 sg13g2_buf_1 place109 (.A(_033_),
    .X(net109));
 sg13g2_buf_1 place110 (.A(_033_),
    .X(net110));
 sg13g2_buf_1 place111 (.A(\state[2] ),
    .X(net111));
 sg13g2_buf_1 place112 (.A(\state[1] ),
    .X(net112));
 sg13g2_buf_1 place113 (.A(\state[0] ),
    .X(net113));
 sg13g2_buf_1 place114 (.A(net68),
    .X(net114));
 sg13g2_buf_1 place115 (.A(net68),
    .X(net115));
 sg13g2_buf_1 place116 (.A(net68),
    .X(net116));
 sg13g2_buf_1 place117 (.A(net118),
    .X(net117));
 sg13g2_buf_1 place118 (.A(net119),
    .X(net118));
 sg13g2_buf_1 place119 (.A(net68),
    .X(net119));
 sg13g2_buf_1 place120 (.A(net122),
    .X(net120));
 sg13g2_buf_1 place121 (.A(net122),
    .X(net121));
 sg13g2_buf_1 place122 (.A(net39),
    .X(net122));
 sg13g2_buf_1 place123 (.A(net39),
    .X(net123));
 sg13g2_dfrbpq_1 \ready$_DFFE_NN0P_  (.RESET_B(net122),
    .D(_002_),
    .Q(net68),
    .CLK(net148));
 sg13g2_dfrbpq_1 \recal_sampled$_DFF_PN0_  (.RESET_B(net39),
    .D(net38),
    .Q(recal_sampled),
    .CLK(clknet_3_7__leaf_clk));
 sg13g2_dfrbpq_1 \recal_seen$_DFF_NN0_  (.RESET_B(net123),
    .D(recal_sampled),
    .Q(recal_seen),
    .CLK(net147));
 sg13g2_dfrbpq_1 \recalibrating$_DFFE_NN0P_  (.RESET_B(net122),
    .D(_027_),
    .Q(recalibrating),
    .CLK(net146));
 sg13g2_dfrbpq_1 \saved[0]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_019_),
    .Q(\saved[0] ),
    .CLK(net145));
 sg13g2_dfrbpq_1 \saved[10]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_009_),
    .Q(\saved[10] ),
    .CLK(net144));
 sg13g2_dfrbpq_1 \saved[11]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_008_),
    .Q(\saved[11] ),
    .CLK(net143));
 sg13g2_dfrbpq_1 \saved[12]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_007_),
    .Q(\saved[12] ),
    .CLK(net142));
 sg13g2_dfrbpq_1 \saved[13]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_006_),
    .Q(\saved[13] ),
    .CLK(net141));
 sg13g2_dfrbpq_1 \saved[14]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_005_),
    .Q(\saved[14] ),
    .CLK(net140));
 sg13g2_dfrbpq_1 \saved[15]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_028_),
    .Q(\saved[15] ),
    .CLK(net139));
 sg13g2_dfrbpq_1 \saved[1]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_018_),
    .Q(\saved[1] ),
    .CLK(net138));
 sg13g2_dfrbpq_1 \saved[2]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_017_),
    .Q(\saved[2] ),
    .CLK(net137));
 sg13g2_dfrbpq_1 \saved[3]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_016_),
    .Q(\saved[3] ),
    .CLK(net136));
 sg13g2_dfrbpq_1 \saved[4]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_015_),
    .Q(\saved[4] ),
    .CLK(net135));
 sg13g2_dfrbpq_1 \saved[5]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_014_),
    .Q(\saved[5] ),
    .CLK(net134));
 sg13g2_dfrbpq_1 \saved[6]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_013_),
    .Q(\saved[6] ),
    .CLK(net133));
 sg13g2_dfrbpq_1 \saved[7]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_012_),
    .Q(\saved[7] ),
    .CLK(net132));
 sg13g2_dfrbpq_1 \saved[8]$_DFFE_NN0P_  (.RESET_B(net121),
    .D(_011_),
    .Q(\saved[8] ),
    .CLK(net131));
 sg13g2_dfrbpq_1 \saved[9]$_DFFE_NN0P_  (.RESET_B(net120),
    .D(_010_),
    .Q(\saved[9] ),
    .CLK(net130));
 sg13g2_dfrbpq_1 \state[0]$_DFFE_NN0P_  (.RESET_B(net39),
    .D(_023_),
    .Q(\state[0] ),
    .CLK(net129));
 sg13g2_dfrbpq_1 \state[1]$_DFFE_NN0P_  (.RESET_B(net122),
    .D(_022_),
    .Q(\state[1] ),
    .CLK(net128));
 sg13g2_dfrbpq_1 \state[2]$_DFFE_NN0P_  (.RESET_B(net39),
    .D(_024_),
    .Q(\state[2] ),
    .CLK(net127));
 sg13g2_dfrbpq_1 \step[0]$_DFFE_NN0P_  (.RESET_B(net122),
    .D(_025_),
    .Q(\step[0] ),
    .CLK(net126));
 sg13g2_dfrbpq_1 \step[1]$_DFFE_NN0P_  (.RESET_B(net122),
    .D(_021_),
    .Q(\step[1] ),
    .CLK(net125));
 sg13g2_dfrbpq_1 \step[2]$_DFFE_NN0P_  (.RESET_B(net123),
    .D(_026_),
    .Q(\step[2] ),
    .CLK(net124));
endmodule
