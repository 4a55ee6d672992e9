// freqgain code to gain range and string tap

module fg_range_map (
    input  logic [4:0] CODE,
    output logic [4:0] TAP,
    output logic       G2EN,
    output logic       G3EN
);

    localparam logic [4:0] RANGE_B_FIRST = 5'd11;
    localparam logic [4:0] RANGE_C_FIRST = 5'd22;

    // Find each code's tap
    // The three ranges' taps interleave along fg_dac's string, which numbers its taps in string
    // order, so this table follows the code column of that string.
    always_comb begin
        unique case (CODE)
            5'd0:  TAP = 5'd4;
            5'd1:  TAP = 5'd6;
            5'd2:  TAP = 5'd9;
            5'd3:  TAP = 5'd12;
            5'd4:  TAP = 5'd13;
            5'd5:  TAP = 5'd16;
            5'd6:  TAP = 5'd18;
            5'd7:  TAP = 5'd21;
            5'd8:  TAP = 5'd24;
            5'd9:  TAP = 5'd25;
            5'd10: TAP = 5'd28;
            5'd11: TAP = 5'd0;
            5'd12: TAP = 5'd2;
            5'd13: TAP = 5'd5;
            5'd14: TAP = 5'd8;
            5'd15: TAP = 5'd10;
            5'd16: TAP = 5'd14;
            5'd17: TAP = 5'd17;
            5'd18: TAP = 5'd20;
            5'd19: TAP = 5'd23;
            5'd20: TAP = 5'd26;
            5'd21: TAP = 5'd29;
            5'd22: TAP = 5'd1;
            5'd23: TAP = 5'd3;
            5'd24: TAP = 5'd7;
            5'd25: TAP = 5'd11;
            5'd26: TAP = 5'd15;
            5'd27: TAP = 5'd19;
            5'd28: TAP = 5'd22;
            5'd29: TAP = 5'd27;
            5'd30: TAP = 5'd30;
            5'd31: TAP = 5'd31;
        endcase
    end

    assign G2EN = CODE >= RANGE_B_FIRST;
    assign G3EN = CODE >= RANGE_C_FIRST;

endmodule
