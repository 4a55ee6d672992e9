// freqgain test sequencer

`timescale 1ns / 1ps

module fg_sequencer (
    input  logic [4:0] GAIN,
    input  logic       PD,
    input  logic       TEST_EN,
    input  logic       TCLK,
    input  logic       RST_N,
    input  logic [1:0] TSEL,
    output logic [4:0] CODE,
    output logic       PD_INT,
    output logic [3:0] TMUX_EN,
    output logic       STROBE
);

    localparam int WAIT_CYCLES = 64;
    localparam int STEP_CYCLES = 16;
    localparam int STEPS = 32;
    localparam int LAST_TICK = WAIT_CYCLES + STEPS * STEP_CYCLES;

    logic       clear_n;
    logic [1:0] sync;
    logic       active;
    logic [1:0] tsel_latched;
    logic [3:0] tmux_q;
    logic [9:0] tick;
    logic [9:0] tick_next;
    logic [9:0] step_tick;
    logic [4:0] code_q;
    logic       strobe_q;

    // Clear on raw TEST_EN or reset
    // TEST_EN low must leave test mode even with TCLK stopped, so it clears every flop
    // asynchronously. At its release only sync[0] sees D differ from Q, because every
    // other flop holds its cleared value until the synchroniser delivers a one.
    assign clear_n = RST_N & TEST_EN;

    // Synchronise TEST_EN
    always_ff @(posedge TCLK or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};
    end

    // Count from entry
    assign tick_next = (tick == LAST_TICK[9:0]) ? tick : tick + 10'd1;
    assign step_tick = tick_next - WAIT_CYCLES[9:0];

    always_ff @(posedge TCLK or negedge clear_n) begin
        if (!clear_n) begin
            active       <= 1'b0;
            tsel_latched <= 2'b00;
            tmux_q       <= 4'b0000;
            tick         <= 10'd0;
            code_q       <= 5'd0;
            strobe_q     <= 1'b0;
        end else if (!active) begin
            // Enter test mode and latch the monitor select
            if (sync[1]) begin
                active       <= 1'b1;
                tsel_latched <= TSEL;
            end
        end else begin
            // Enable the monitor one cycle after the latch
            tmux_q <= 4'b0001 << tsel_latched;

            // Step the code after the wake wait
            tick <= tick_next;
            if (tick_next < WAIT_CYCLES[9:0]) begin
                code_q   <= 5'd0;
                strobe_q <= 1'b0;
            end else if (tick_next < LAST_TICK[9:0]) begin
                code_q   <= step_tick[8:4];
                strobe_q <= (step_tick[3:0] >= 4'd12);
            end else begin
                code_q   <= 5'd31;
                strobe_q <= 1'b0;
            end
        end
    end

    // Select pins or sequencer
    assign CODE    = active ? code_q : GAIN;
    assign PD_INT  = active ? 1'b0 : PD;
    assign TMUX_EN = tmux_q;
    assign STROBE  = strobe_q;

endmodule
