// Routed netlist of sram_cal_ctrl, written by the kit's ORFS flow (6_final.v) through scripts/ctrl_flow.py.
// Renewed by `make ctrl_netlist`; not edited by hand.
module sram_cal_ctrl (cal_fail,
    ce,
    clk,
    core_cal,
    core_ce,
    core_we,
    ready,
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
 input rst_n;
 input we;
 input [3:0] a;
 output [2:0] acode;
 output [3:0] core_a;
 output [15:0] core_d;
 input [15:0] d;
 input [15:0] q;

 wire _000_;
 wire _001_;
 wire clknet_0_clk;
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
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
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
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net40;
 wire net41;
 wire net42;
 wire cal_ce;
 wire \cal_d[0] ;
 wire \cal_d[11] ;
 wire net43;
 wire cal_we;
 wire net5;
 wire net44;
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
 wire net67;
 wire net38;
 wire \state[2] ;
 wire \step[0] ;
 wire \step[1] ;
 wire \step[2] ;
 wire net39;
 wire net;
 wire net87;
 wire net88;
 wire net95;
 wire net94;
 wire net91;
 wire net93;
 wire net90;
 wire net85;
 wire net89;
 wire net86;
 wire net92;
 wire net96;
 wire net97;
 wire net98;
 wire net99;
 wire net100;
 wire net101;
 wire net102;
 wire net103;
 wire net104;
 wire net105;
 wire net106;
 wire net107;
 wire clknet_2_0__leaf_clk;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;
 wire net108;
 wire net109;
 wire net110;

 sg13g2_inv_1 _091_ (.Y(_082_),
    .A(\state[2] ));
 sg13g2_inv_1 _092_ (.Y(_083_),
    .A(\step[0] ));
 sg13g2_nor2_1 _093_ (.A(_082_),
    .B(_083_),
    .Y(_084_));
 sg13g2_and2_1 _094_ (.A(net41),
    .B(net40),
    .X(_085_));
 sg13g2_and2_1 _095_ (.A(net42),
    .B(_085_),
    .X(_086_));
 sg13g2_nor2b_1 _096_ (.A(net32),
    .B_N(net31),
    .Y(_087_));
 sg13g2_nor2b_2 _097_ (.A(net34),
    .B_N(net33),
    .Y(_088_));
 sg13g2_nor2_1 _098_ (.A(net23),
    .B(net36),
    .Y(_089_));
 sg13g2_and2_1 _099_ (.A(net29),
    .B(net37),
    .X(_016_));
 sg13g2_nand4_1 _100_ (.B(_088_),
    .C(_089_),
    .A(_087_),
    .Y(_017_),
    .D(_016_));
 sg13g2_nand2b_1 _101_ (.Y(_018_),
    .B(net26),
    .A_N(net25));
 sg13g2_nand2b_1 _102_ (.Y(_019_),
    .B(net28),
    .A_N(net27));
 sg13g2_nor2b_2 _103_ (.A(\step[2] ),
    .B_N(\step[1] ),
    .Y(_020_));
 sg13g2_nand2_1 _104_ (.Y(_021_),
    .A(net35),
    .B(net24));
 sg13g2_or4_1 _105_ (.A(net30),
    .B(net22),
    .C(_020_),
    .D(_021_),
    .X(_022_));
 sg13g2_or4_2 _106_ (.A(_017_),
    .B(_018_),
    .C(_019_),
    .D(_022_),
    .X(_023_));
 sg13g2_nor2b_1 _107_ (.A(net31),
    .B_N(net32),
    .Y(_024_));
 sg13g2_nor2b_1 _108_ (.A(net33),
    .B_N(net34),
    .Y(_025_));
 sg13g2_and2_1 _109_ (.A(net23),
    .B(net36),
    .X(_026_));
 sg13g2_nor2_1 _110_ (.A(net29),
    .B(net37),
    .Y(_027_));
 sg13g2_nand4_1 _111_ (.B(_025_),
    .C(_026_),
    .A(_024_),
    .Y(_028_),
    .D(_027_));
 sg13g2_nand2b_1 _112_ (.Y(_029_),
    .B(net25),
    .A_N(net26));
 sg13g2_nand2b_1 _113_ (.Y(_030_),
    .B(net27),
    .A_N(net28));
 sg13g2_nor2_1 _114_ (.A(net35),
    .B(net24),
    .Y(_031_));
 sg13g2_nand4_1 _115_ (.B(net22),
    .C(_020_),
    .A(net30),
    .Y(_032_),
    .D(_031_));
 sg13g2_or4_1 _116_ (.A(_028_),
    .B(_029_),
    .C(_030_),
    .D(_032_),
    .X(_033_));
 sg13g2_nand3_1 _117_ (.B(_023_),
    .C(_033_),
    .A(_086_),
    .Y(_034_));
 sg13g2_inv_1 _118_ (.Y(_035_),
    .A(\step[1] ));
 sg13g2_nor4_1 _119_ (.A(_017_),
    .B(_018_),
    .C(_019_),
    .D(_022_),
    .Y(_036_));
 sg13g2_nand3_1 _120_ (.B(_035_),
    .C(_036_),
    .A(\step[2] ),
    .Y(_037_));
 sg13g2_nand2_1 _121_ (.Y(_038_),
    .A(_034_),
    .B(_037_));
 sg13g2_a21o_1 _124_ (.A2(_038_),
    .A1(_084_),
    .B1(net90),
    .X(_008_));
 sg13g2_nor2_1 _127_ (.A(_001_),
    .B(net86),
    .Y(_043_));
 sg13g2_nor2_1 _128_ (.A(cal_we),
    .B(_043_),
    .Y(_044_));
 sg13g2_nand3_1 _129_ (.B(_034_),
    .C(_037_),
    .A(net86),
    .Y(_045_));
 sg13g2_a22oi_1 _130_ (.Y(_007_),
    .B1(_044_),
    .B2(_045_),
    .A2(_083_),
    .A1(net86));
 sg13g2_and3_1 _131_ (.X(_046_),
    .A(_086_),
    .B(_023_),
    .C(_033_));
 sg13g2_a21o_1 _132_ (.A2(_046_),
    .A1(net85),
    .B1(net108),
    .X(_006_));
 sg13g2_nor2_1 _133_ (.A(net109),
    .B(_043_),
    .Y(_047_));
 sg13g2_a21oi_1 _134_ (.A1(_084_),
    .A2(_038_),
    .Y(_005_),
    .B1(_047_));
 sg13g2_inv_1 _135_ (.Y(_048_),
    .A(net87));
 sg13g2_nand4_1 _136_ (.B(_035_),
    .C(\step[0] ),
    .A(\step[2] ),
    .Y(_049_),
    .D(_036_));
 sg13g2_nand4_1 _137_ (.B(_086_),
    .C(_023_),
    .A(\step[0] ),
    .Y(_050_),
    .D(_033_));
 sg13g2_nand3_1 _138_ (.B(_049_),
    .C(_050_),
    .A(net86),
    .Y(_051_));
 sg13g2_mux2_1 _139_ (.A0(cal_ce),
    .A1(_048_),
    .S(_051_),
    .X(_004_));
 sg13g2_and3_1 _140_ (.X(_052_),
    .A(net85),
    .B(_034_),
    .C(_037_));
 sg13g2_o21ai_1 _141_ (.B1(\step[2] ),
    .Y(_053_),
    .A1(net87),
    .A2(net86));
 sg13g2_nand2_1 _142_ (.Y(_054_),
    .A(\state[2] ),
    .B(\step[0] ));
 sg13g2_a21oi_1 _143_ (.A1(_023_),
    .A2(_033_),
    .Y(_055_),
    .B1(_054_));
 sg13g2_nand2_1 _144_ (.Y(_056_),
    .A(_020_),
    .B(_055_));
 sg13g2_o21ai_1 _145_ (.B1(_056_),
    .Y(_003_),
    .A1(_052_),
    .A2(_053_));
 sg13g2_nor2b_1 _146_ (.A(net91),
    .B_N(\cal_d[0] ),
    .Y(_057_));
 sg13g2_a21o_1 _147_ (.A2(net20),
    .A1(net90),
    .B1(_057_),
    .X(net64));
 sg13g2_a21o_1 _148_ (.A2(net6),
    .A1(net89),
    .B1(_057_),
    .X(net50));
 sg13g2_and2_1 _149_ (.A(net89),
    .B(net2),
    .X(net45));
 sg13g2_and2_1 _150_ (.A(net90),
    .B(net1),
    .X(net44));
 sg13g2_nor2b_1 _151_ (.A(net91),
    .B_N(\cal_d[11] ),
    .Y(_058_));
 sg13g2_a21o_1 _152_ (.A2(net21),
    .A1(net89),
    .B1(_058_),
    .X(net65));
 sg13g2_a21o_1 _153_ (.A2(net17),
    .A1(net89),
    .B1(_058_),
    .X(net61));
 sg13g2_a21o_1 _154_ (.A2(net16),
    .A1(net91),
    .B1(_057_),
    .X(net60));
 sg13g2_a21o_1 _156_ (.A2(net15),
    .A1(net91),
    .B1(_058_),
    .X(net59));
 sg13g2_a21o_1 _157_ (.A2(net7),
    .A1(net88),
    .B1(_057_),
    .X(net51));
 sg13g2_a21o_1 _158_ (.A2(net11),
    .A1(net91),
    .B1(_057_),
    .X(net55));
 sg13g2_a21o_1 _159_ (.A2(net8),
    .A1(net88),
    .B1(_058_),
    .X(net52));
 sg13g2_a21o_1 _160_ (.A2(net9),
    .A1(net88),
    .B1(_057_),
    .X(net53));
 sg13g2_a21o_1 _161_ (.A2(net14),
    .A1(net88),
    .B1(_057_),
    .X(net58));
 sg13g2_a21o_1 _162_ (.A2(net19),
    .A1(net88),
    .B1(_058_),
    .X(net63));
 sg13g2_nand2_1 _163_ (.Y(_000_),
    .A(net87),
    .B(_051_));
 sg13g2_a21o_1 _164_ (.A2(net13),
    .A1(net91),
    .B1(_058_),
    .X(net57));
 sg13g2_and2_1 _165_ (.A(net90),
    .B(net4),
    .X(net47));
 sg13g2_a21o_1 _166_ (.A2(net10),
    .A1(net91),
    .B1(_058_),
    .X(net54));
 sg13g2_mux2_1 _167_ (.A0(cal_we),
    .A1(net39),
    .S(net90),
    .X(net66));
 sg13g2_a21o_1 _168_ (.A2(net18),
    .A1(net91),
    .B1(_057_),
    .X(net62));
 sg13g2_a21o_1 _169_ (.A2(net12),
    .A1(net89),
    .B1(_058_),
    .X(net56));
 sg13g2_mux2_1 _170_ (.A0(cal_ce),
    .A1(net5),
    .S(net88),
    .X(net49));
 sg13g2_inv_1 _171__100 (.Y(net99),
    .A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 _171__101 (.Y(net100),
    .A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 _171__102 (.Y(net101),
    .A(clknet_2_0__leaf_clk));
 sg13g2_inv_1 _171__103 (.Y(net102),
    .A(clknet_2_3__leaf_clk));
 sg13g2_inv_1 _171__104 (.Y(net103),
    .A(clknet_2_3__leaf_clk));
 sg13g2_inv_1 _171__105 (.Y(net104),
    .A(clknet_2_2__leaf_clk));
 sg13g2_inv_1 _171__106 (.Y(net105),
    .A(clknet_2_0__leaf_clk));
 sg13g2_inv_1 _171__107 (.Y(net106),
    .A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 _171__108 (.Y(net107),
    .A(clknet_2_0__leaf_clk));
 sg13g2_inv_1 _171__94 (.Y(net93),
    .A(clknet_2_2__leaf_clk));
 sg13g2_inv_1 _171__95 (.Y(net94),
    .A(clknet_2_2__leaf_clk));
 sg13g2_inv_1 _171__96 (.Y(net95),
    .A(clknet_2_0__leaf_clk));
 sg13g2_inv_1 _171__97 (.Y(net96),
    .A(clknet_2_2__leaf_clk));
 sg13g2_inv_1 _171__98 (.Y(net97),
    .A(clknet_2_1__leaf_clk));
 sg13g2_inv_1 _171__99 (.Y(net98),
    .A(clknet_2_3__leaf_clk));
 sg13g2_nand2_1 _172_ (.Y(_060_),
    .A(net87),
    .B(net41));
 sg13g2_a22oi_1 _173_ (.Y(_061_),
    .B1(_023_),
    .B2(_033_),
    .A2(_035_),
    .A1(\step[2] ));
 sg13g2_nand3b_1 _174_ (.B(net85),
    .C(net40),
    .Y(_062_),
    .A_N(_061_));
 sg13g2_inv_1 _175_ (.Y(_063_),
    .A(net41));
 sg13g2_inv_1 _176_ (.Y(_064_),
    .A(net42));
 sg13g2_nand3_1 _177_ (.B(net85),
    .C(_085_),
    .A(_064_),
    .Y(_065_));
 sg13g2_nor2_1 _178_ (.A(_061_),
    .B(_065_),
    .Y(_066_));
 sg13g2_a221oi_1 _179_ (.B2(_063_),
    .C1(_066_),
    .B1(_062_),
    .A1(_082_),
    .Y(_015_),
    .A2(_060_));
 sg13g2_o21ai_1 _180_ (.B1(net110),
    .Y(_067_),
    .A1(net87),
    .A2(\state[2] ));
 sg13g2_nor2_1 _181_ (.A(\step[2] ),
    .B(\step[1] ),
    .Y(_068_));
 sg13g2_nand2_1 _182_ (.Y(_069_),
    .A(_055_),
    .B(_068_));
 sg13g2_o21ai_1 _183_ (.B1(_069_),
    .Y(_014_),
    .A1(_052_),
    .A2(_067_));
 sg13g2_nand3b_1 _184_ (.B(_085_),
    .C(net85),
    .Y(_070_),
    .A_N(_061_));
 sg13g2_nor3_1 _185_ (.A(net87),
    .B(net86),
    .C(_064_),
    .Y(_071_));
 sg13g2_a21oi_1 _186_ (.A1(_064_),
    .A2(_070_),
    .Y(_013_),
    .B1(_071_));
 sg13g2_nor2_1 _187_ (.A(_054_),
    .B(_046_),
    .Y(_072_));
 sg13g2_o21ai_1 _188_ (.B1(\step[1] ),
    .Y(_073_),
    .A1(net87),
    .A2(net86));
 sg13g2_o21ai_1 _189_ (.B1(_069_),
    .Y(_012_),
    .A1(_072_),
    .A2(_073_));
 sg13g2_a21oi_1 _190_ (.A1(net87),
    .A2(\step[0] ),
    .Y(_074_),
    .B1(net86));
 sg13g2_nor2_1 _191_ (.A(_052_),
    .B(_074_),
    .Y(_011_));
 sg13g2_nor2_1 _192_ (.A(\cal_d[11] ),
    .B(_043_),
    .Y(_075_));
 sg13g2_nand3_1 _193_ (.B(_034_),
    .C(_037_),
    .A(net85),
    .Y(_076_));
 sg13g2_a22oi_1 _194_ (.Y(_010_),
    .B1(_075_),
    .B2(_076_),
    .A2(_068_),
    .A1(_055_));
 sg13g2_nor3_1 _195_ (.A(net40),
    .B(_054_),
    .C(_061_),
    .Y(_077_));
 sg13g2_nand2_1 _196_ (.Y(_078_),
    .A(net42),
    .B(_085_));
 sg13g2_nand2_1 _197_ (.Y(_079_),
    .A(net85),
    .B(_078_));
 sg13g2_nor2b_1 _198_ (.A(_043_),
    .B_N(net40),
    .Y(_080_));
 sg13g2_o21ai_1 _199_ (.B1(_080_),
    .Y(_081_),
    .A1(_079_),
    .A2(_061_));
 sg13g2_nand2b_1 _200_ (.Y(_009_),
    .B(_081_),
    .A_N(_077_));
 sg13g2_and2_1 _201_ (.A(net90),
    .B(net3),
    .X(net46));
 sg13g2_dfrbpq_1 \acode[0]$_DFFE_NN0P_  (.RESET_B(net38),
    .D(_009_),
    .Q(net40),
    .CLK(net107));
 sg13g2_dfrbpq_1 \acode[1]$_DFFE_NN0P_  (.RESET_B(net38),
    .D(_015_),
    .Q(net41),
    .CLK(net106));
 sg13g2_dfrbpq_1 \acode[2]$_DFFE_NN0P_  (.RESET_B(net38),
    .D(_013_),
    .Q(net42),
    .CLK(net105));
 sg13g2_dfrbpq_1 \cal_ce$_DFFE_NN0P_  (.RESET_B(net92),
    .D(_004_),
    .Q(cal_ce),
    .CLK(net104));
 sg13g2_dfrbpq_1 \cal_d[13]$_DFFE_NN0P_  (.RESET_B(net92),
    .D(_010_),
    .Q(\cal_d[11] ),
    .CLK(net103));
 sg13g2_dfrbpq_1 \cal_d[14]$_DFFE_NN0P_  (.RESET_B(net92),
    .D(_014_),
    .Q(\cal_d[0] ),
    .CLK(net102));
 sg13g2_dfrbpq_1 \cal_fail$_DFFE_NN0P_  (.RESET_B(net92),
    .D(_006_),
    .Q(net43),
    .CLK(net101));
 sg13g2_dfrbpq_1 \cal_we$_DFFE_NN0P_  (.RESET_B(net38),
    .D(_007_),
    .Q(cal_we),
    .CLK(net100));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_2_0__f_clk (.X(clknet_2_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_1__f_clk (.X(clknet_2_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_2__f_clk (.X(clknet_2_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_3__f_clk (.X(clknet_2_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 \core_cal$_DFFE_NN0P_  (.RESET_B(net38),
    .D(_005_),
    .Q(net48),
    .CLK(net99));
 sg13g2_dlygate4sd3_1 hold109 (.A(net43),
    .X(net108));
 sg13g2_dlygate4sd3_1 hold110 (.A(net48),
    .X(net109));
 sg13g2_dlygate4sd3_1 hold111 (.A(\cal_d[0] ),
    .X(net110));
 sg13g2_buf_1 input10 (.A(d[12]),
    .X(net9));
 sg13g2_buf_1 input11 (.A(d[13]),
    .X(net10));
 sg13g2_buf_1 input12 (.A(d[14]),
    .X(net11));
 sg13g2_buf_1 input13 (.A(d[15]),
    .X(net12));
 sg13g2_buf_1 input14 (.A(d[1]),
    .X(net13));
 sg13g2_buf_1 input15 (.A(d[2]),
    .X(net14));
 sg13g2_buf_1 input16 (.A(d[3]),
    .X(net15));
 sg13g2_buf_1 input17 (.A(d[4]),
    .X(net16));
 sg13g2_buf_1 input18 (.A(d[5]),
    .X(net17));
 sg13g2_buf_1 input19 (.A(d[6]),
    .X(net18));
 sg13g2_buf_1 input2 (.A(a[0]),
    .X(net1));
 sg13g2_buf_1 input20 (.A(d[7]),
    .X(net19));
 sg13g2_buf_1 input21 (.A(d[8]),
    .X(net20));
 sg13g2_buf_1 input22 (.A(d[9]),
    .X(net21));
 sg13g2_buf_1 input23 (.A(q[0]),
    .X(net22));
 sg13g2_buf_1 input24 (.A(q[10]),
    .X(net23));
 sg13g2_buf_1 input25 (.A(q[11]),
    .X(net24));
 sg13g2_buf_1 input26 (.A(q[12]),
    .X(net25));
 sg13g2_buf_1 input27 (.A(q[13]),
    .X(net26));
 sg13g2_buf_1 input28 (.A(q[14]),
    .X(net27));
 sg13g2_buf_1 input29 (.A(q[15]),
    .X(net28));
 sg13g2_buf_1 input3 (.A(a[1]),
    .X(net2));
 sg13g2_buf_1 input30 (.A(q[1]),
    .X(net29));
 sg13g2_buf_1 input31 (.A(q[2]),
    .X(net30));
 sg13g2_buf_1 input32 (.A(q[3]),
    .X(net31));
 sg13g2_buf_1 input33 (.A(q[4]),
    .X(net32));
 sg13g2_buf_1 input34 (.A(q[5]),
    .X(net33));
 sg13g2_buf_1 input35 (.A(q[6]),
    .X(net34));
 sg13g2_buf_1 input36 (.A(q[7]),
    .X(net35));
 sg13g2_buf_1 input37 (.A(q[8]),
    .X(net36));
 sg13g2_buf_1 input38 (.A(q[9]),
    .X(net37));
 sg13g2_buf_1 input39 (.A(rst_n),
    .X(net38));
 sg13g2_buf_1 input4 (.A(a[2]),
    .X(net3));
 sg13g2_buf_1 input40 (.A(we),
    .X(net39));
 sg13g2_buf_1 input5 (.A(a[3]),
    .X(net4));
 sg13g2_buf_1 input6 (.A(ce),
    .X(net5));
 sg13g2_buf_1 input7 (.A(d[0]),
    .X(net6));
 sg13g2_buf_1 input8 (.A(d[10]),
    .X(net7));
 sg13g2_buf_1 input9 (.A(d[11]),
    .X(net8));
 sg13g2_buf_1 output41 (.A(net40),
    .X(acode[0]));
 sg13g2_buf_1 output42 (.A(net41),
    .X(acode[1]));
 sg13g2_buf_1 output43 (.A(net42),
    .X(acode[2]));
 sg13g2_buf_1 output44 (.A(net43),
    .X(cal_fail));
 sg13g2_buf_1 output45 (.A(net44),
    .X(core_a[0]));
 sg13g2_buf_1 output46 (.A(net45),
    .X(core_a[1]));
 sg13g2_buf_1 output47 (.A(net46),
    .X(core_a[2]));
 sg13g2_buf_1 output48 (.A(net47),
    .X(core_a[3]));
 sg13g2_buf_1 output49 (.A(net48),
    .X(core_cal));
 sg13g2_buf_1 output50 (.A(net49),
    .X(core_ce));
 sg13g2_buf_1 output51 (.A(net50),
    .X(core_d[0]));
 sg13g2_buf_1 output52 (.A(net51),
    .X(core_d[10]));
 sg13g2_buf_1 output53 (.A(net52),
    .X(core_d[11]));
 sg13g2_buf_1 output54 (.A(net53),
    .X(core_d[12]));
 sg13g2_buf_1 output55 (.A(net54),
    .X(core_d[13]));
 sg13g2_buf_1 output56 (.A(net55),
    .X(core_d[14]));
 sg13g2_buf_1 output57 (.A(net56),
    .X(core_d[15]));
 sg13g2_buf_1 output58 (.A(net57),
    .X(core_d[1]));
 sg13g2_buf_1 output59 (.A(net58),
    .X(core_d[2]));
 sg13g2_buf_1 output60 (.A(net59),
    .X(core_d[3]));
 sg13g2_buf_1 output61 (.A(net60),
    .X(core_d[4]));
 sg13g2_buf_1 output62 (.A(net61),
    .X(core_d[5]));
 sg13g2_buf_1 output63 (.A(net62),
    .X(core_d[6]));
 sg13g2_buf_1 output64 (.A(net63),
    .X(core_d[7]));
 sg13g2_buf_1 output65 (.A(net64),
    .X(core_d[8]));
 sg13g2_buf_1 output66 (.A(net65),
    .X(core_d[9]));
 sg13g2_buf_1 output67 (.A(net66),
    .X(core_we));
 sg13g2_buf_1 output68 (.A(net90),
    .X(ready));
 sg13g2_buf_1 place86 (.A(_084_),
    .X(net85));
 sg13g2_buf_1 place87 (.A(\state[2] ),
    .X(net86));
 sg13g2_buf_1 place88 (.A(_001_),
    .X(net87));
 sg13g2_buf_1 place89 (.A(net89),
    .X(net88));
 sg13g2_buf_1 place90 (.A(net90),
    .X(net89));
 sg13g2_buf_1 place91 (.A(net67),
    .X(net90));
 sg13g2_buf_1 place92 (.A(net67),
    .X(net91));
 sg13g2_buf_1 place93 (.A(net38),
    .X(net92));
 sg13g2_dfrbpq_1 \ready$_DFFE_NN0P_  (.RESET_B(net38),
    .D(_008_),
    .Q(net67),
    .CLK(net98));
 sg13g2_dfrbpq_1 \state[0]$_DFF_NN1_  (.RESET_B(net38),
    .D(net),
    .Q(_001_),
    .CLK(net97));
 sg13g2_tiehi \state[0]$_DFF_NN1__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \state[2]$_DFF_NN0_  (.RESET_B(net92),
    .D(_000_),
    .Q(\state[2] ),
    .CLK(net96));
 sg13g2_dfrbpq_1 \step[0]$_DFFE_NN0P_  (.RESET_B(net92),
    .D(_011_),
    .Q(\step[0] ),
    .CLK(net95));
 sg13g2_dfrbpq_1 \step[1]$_DFFE_NN0P_  (.RESET_B(net92),
    .D(_012_),
    .Q(\step[1] ),
    .CLK(net94));
 sg13g2_dfrbpq_1 \step[2]$_DFFE_NN0P_  (.RESET_B(net92),
    .D(_003_),
    .Q(\step[2] ),
    .CLK(net93));
endmodule
