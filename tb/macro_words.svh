// Typed out by scripts/gen_macro_words.py (addressing seed 1, random-word seed 2). Each entry is {write, row, word}.
localparam int ADDRESSING_OPS = 32;
localparam int RANDOM_OPS = 34;

function automatic logic [20:0] addressing_op(input int index);
    case (index)
        0: return {1'b1, 4'd12, 16'ha6ce};
        1: return {1'b1, 4'd11, 16'h78e5};
        2: return {1'b1, 4'd7, 16'h1e2f};
        3: return {1'b1, 4'd13, 16'h612e};
        4: return {1'b1, 4'd6, 16'h414c};
        5: return {1'b1, 4'd0, 16'h2265};
        6: return {1'b1, 4'd8, 16'h7ed4};
        7: return {1'b1, 4'd3, 16'hcd61};
        8: return {1'b1, 4'd9, 16'hc2ce};
        9: return {1'b1, 4'd4, 16'hc386};
        10: return {1'b1, 4'd10, 16'h7311};
        11: return {1'b1, 4'd2, 16'hd8f1};
        12: return {1'b1, 4'd5, 16'h1027};
        13: return {1'b1, 4'd14, 16'hc9e9};
        14: return {1'b1, 4'd15, 16'h35bf};
        15: return {1'b1, 4'd1, 16'h91b7};
        16: return {1'b0, 4'd1, 16'h91b7};
        17: return {1'b0, 4'd4, 16'hc386};
        18: return {1'b0, 4'd8, 16'h7ed4};
        19: return {1'b0, 4'd11, 16'h78e5};
        20: return {1'b0, 4'd5, 16'h1027};
        21: return {1'b0, 4'd13, 16'h612e};
        22: return {1'b0, 4'd7, 16'h1e2f};
        23: return {1'b0, 4'd14, 16'hc9e9};
        24: return {1'b0, 4'd0, 16'h2265};
        25: return {1'b0, 4'd10, 16'h7311};
        26: return {1'b0, 4'd12, 16'ha6ce};
        27: return {1'b0, 4'd6, 16'h414c};
        28: return {1'b0, 4'd15, 16'h35bf};
        29: return {1'b0, 4'd3, 16'hcd61};
        30: return {1'b0, 4'd9, 16'hc2ce};
        31: return {1'b0, 4'd2, 16'hd8f1};
        default: return '0;
    endcase
endfunction

function automatic logic [20:0] random_op(input int index);
    case (index)
        0: return {1'b1, 4'd4, 16'h0e7a};
        1: return {1'b1, 4'd11, 16'hcf18};
        2: return {1'b1, 4'd10, 16'hbc68};
        3: return {1'b1, 4'd13, 16'hda94};
        4: return {1'b1, 4'd12, 16'hab73};
        5: return {1'b1, 4'd3, 16'hd95b};
        6: return {1'b0, 4'd3, 16'hd95b};
        7: return {1'b1, 4'd6, 16'h15ba};
        8: return {1'b1, 4'd0, 16'hf4be};
        9: return {1'b1, 4'd1, 16'hdcf4};
        10: return {1'b1, 4'd15, 16'h4067};
        11: return {1'b1, 4'd14, 16'h4ee2};
        12: return {1'b1, 4'd5, 16'h1772};
        13: return {1'b1, 4'd2, 16'hf2a4};
        14: return {1'b1, 4'd8, 16'hd5e3};
        15: return {1'b1, 4'd9, 16'h2b49};
        16: return {1'b1, 4'd7, 16'h5c6e};
        17: return {1'b0, 4'd5, 16'h1772};
        18: return {1'b0, 4'd12, 16'hab73};
        19: return {1'b0, 4'd15, 16'h4067};
        20: return {1'b0, 4'd11, 16'hcf18};
        21: return {1'b0, 4'd0, 16'hf4be};
        22: return {1'b0, 4'd4, 16'h0e7a};
        23: return {1'b0, 4'd3, 16'hd95b};
        24: return {1'b0, 4'd9, 16'h2b49};
        25: return {1'b0, 4'd1, 16'hdcf4};
        26: return {1'b0, 4'd2, 16'hf2a4};
        27: return {1'b0, 4'd8, 16'hd5e3};
        28: return {1'b0, 4'd13, 16'hda94};
        29: return {1'b0, 4'd10, 16'hbc68};
        30: return {1'b0, 4'd14, 16'h4ee2};
        31: return {1'b0, 4'd14, 16'h4ee2};
        32: return {1'b0, 4'd6, 16'h15ba};
        33: return {1'b0, 4'd7, 16'h5c6e};
        default: return '0;
    endcase
endfunction
