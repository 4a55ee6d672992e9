// freqgain gain-range decoder

`timescale 1ns / 1ps

module fg_decoder (
    input  logic [4:0] CODE,
    output logic [4:0] TAP,
    output logic       G2EN,
    output logic       G3EN
);

    localparam int LINE_CELLS = 9;
    localparam int TAIL_CELLS = 3;
    localparam int NODES = LINE_CELLS + TAIL_CELLS + 1;

    logic [4:0] line [NODES];
    logic [4:0] settled;
    logic [4:0] settled_tap;
    logic       settled_g2en;
    logic       settled_g3en;

    // The flow's constraints find the latches' release by this net's name
    (* keep *) logic moving;

    // Delay each code bit
    // The lines are kit delay cells, kept through synthesis and place and route, because the
    // filter depends on their delay and no tool sees a timing reason to keep them.
    assign line[0] = CODE;

    for (genvar node = 0; node < NODES - 1; node++) begin : stage
        for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : bit_line
            (* keep *)
            sky130_fd_sc_hd__dlygate4sd3_1 delay (
                .A(line[node][bit_index]),
                .X(line[node + 1][bit_index])
            );
        end
    end

    // Flag an edge anywhere on the lines
    // Each window spans two cells, so an edge that passes from one window to the next is always
    // inside a third one. The windows are kept as nets so that synthesis builds the flag as a
    // plain OR tree of them, which cannot drop for a moment at a hand-over.
    (* keep *) logic [4:0] window [NODES - 2];

    for (genvar node = 0; node < NODES - 2; node++) begin : span
        assign window[node] = line[node] ^ line[node + 2];
    end

    always_comb begin
        moving = 1'b0;
        for (int node = 0; node < NODES - 2; node++)
            moving = moving | (|window[node]);
    end

    // Take the code after the line
    // The tail cells keep the flag up for three cell delays after this tap has moved, so the
    // tap table and range compare have settled before the latches open.
    assign settled = line[LINE_CELLS];

    fg_range_map map (
        .CODE(settled),
        .TAP (settled_tap),
        .G2EN(settled_g2en),
        .G3EN(settled_g3en)
    );

    // Hold the outputs while any edge is in flight
    always_latch begin
        if (!moving) begin
            TAP  <= settled_tap;
            G2EN <= settled_g2en;
            G3EN <= settled_g3en;
        end
    end

endmodule
