`timescale 1ns / 1ps

// The recalibration run's image: the controller with its RECAL pin, and a stimulus that
// raises RECAL. Both reach the circuit only through the deck's bridges, as in macro_stim_cosim.
// The run has no retention, so RET is tied low here and CORE_RET is left open.
//   inputs  (43 nodes)
//     ctrl_in   : clk rst_n recal ce we a[3:0] d[15:0]            nodes 0 to 24
//     ctrl_q    : q[15:0]                                          nodes 25 to 40
//     stim_in   : clk ready                                        nodes 41 to 42
//   outputs (69 nodes)
//     ctrl_out  : core_ce core_we core_cal core_a[3:0] core_d[15:0]
//                 acode[2:0] ready cal_fail                        nodes 0 to 27
//     stim_port : ext_recal ext_ce ext_we ext_a[3:0] ext_d[15:0]   nodes 28 to 50
//     stim_chk  : chk expect[15:0] done                            nodes 51 to 68
module recal_stim_cosim (
    input  logic [24:0] ctrl_in,
    input  logic [15:0] ctrl_q,
    input  logic [1:0]  stim_in,
    output logic [27:0] ctrl_out,
    output logic [22:0] stim_port,
    output logic [17:0] stim_chk
);

    sram_cal_ctrl ctrl (
        .clk      (ctrl_in[24]),
        .rst_n    (ctrl_in[23]),
        .recal    (ctrl_in[22]),
        .ret      (1'b0),
        .ce       (ctrl_in[21]),
        .we       (ctrl_in[20]),
        .a        (ctrl_in[19:16]),
        .d        (ctrl_in[15:0]),
        .q        (ctrl_q),
        .core_ce  (ctrl_out[27]),
        .core_we  (ctrl_out[26]),
        .core_cal (ctrl_out[25]),
        .core_ret (),
        .core_a   (ctrl_out[24:21]),
        .core_d   (ctrl_out[20:5]),
        .acode    (ctrl_out[4:2]),
        .ready    (ctrl_out[1]),
        .cal_fail (ctrl_out[0])
    );

    recal_stim stim (
        .clk       (stim_in[1]),
        .ready     (stim_in[0]),
        .ext_recal (stim_port[22]),
        .ext_ce    (stim_port[21]),
        .ext_we    (stim_port[20]),
        .ext_a     (stim_port[19:16]),
        .ext_d     (stim_port[15:0]),
        .chk       (stim_chk[17]),
        .expect_q  (stim_chk[16:1]),
        .done      (stim_chk[0])
    );

endmodule
