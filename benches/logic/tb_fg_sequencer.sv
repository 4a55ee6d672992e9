// Sequencer check bench

`timescale 1ns / 1ps

module tb_fg_sequencer;

    logic [4:0] GAIN;
    logic       PD, TEST_EN, TCLK, RST_N;
    logic [1:0] TSEL;
    logic [4:0] CODE;
    logic       PD_INT, STROBE;
    logic [3:0] TMUX_EN;

    int failures = 0;
    int reset_unknowns = 0;
    bit clock_on = 0;

    fg_sequencer dut (.*);

    // Run TCLK at 20 MHz while enabled
    initial TCLK = 0;
    always #25 if (clock_on) TCLK = ~TCLK; else TCLK = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t ns: %s (CODE %0d PD_INT %b TMUX_EN %b STROBE %b)",
                     $time, what, CODE, PD_INT, TMUX_EN, STROBE);
        end
    endtask

    // Count output bits that are not 0 or 1
    task automatic count_unknowns;
        logic [10:0] outputs;
        outputs = {CODE, PD_INT, TMUX_EN, STROBE};
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) reset_unknowns++;
    endtask

    // Watch one sequence and count its strobes
    task automatic run_sequence(input logic [1:0] select, input string name);
        int cycles, strobes, first_strobe, entry, code_seen;
        bit low_before;
        TSEL = select;
        GAIN = 5'd21;
        PD = 1'b1;
        @(negedge TCLK) TEST_EN = 1'b1;
        cycles = 0; strobes = 0; first_strobe = -1; entry = -1; code_seen = 0;
        low_before = 0;
        repeat (700) begin
            @(posedge TCLK); #10;
            cycles++;
            if (entry < 0 && PD_INT === 1'b0) begin
                entry = cycles;
                check(TMUX_EN === 4'b0000, {name, ": TMUX_EN made before break"});
            end
            if (entry >= 0 && cycles == entry + 1)
                check(TMUX_EN === (4'b0001 << select), {name, ": TMUX_EN decode"});
            if (STROBE === 1'b1 && low_before) begin
                strobes++;
                if (first_strobe < 0) first_strobe = cycles;
                check(CODE === strobes[4:0] - 5'd1, {name, ": strobe on wrong code"});
            end
            low_before = (STROBE === 1'b0);
            if (entry >= 0) check(PD_INT === 1'b0, {name, ": PD_INT not forced"});
            check(^{CODE, PD_INT, TMUX_EN, STROBE} !== 1'bx, {name, ": unknown output"});
        end
        check(entry == 3, $sformatf("%s: entry after %0d cycles", name, entry));
        check(strobes == 32, $sformatf("%s: %0d strobes", name, strobes));
        check(first_strobe - entry - 12 == 64,
              $sformatf("%s: wait of %0d cycles", name, first_strobe - entry - 12));
        check(CODE === 5'd31 && STROBE === 1'b0, {name, ": final hold"});
        $display("%s: entry %0d, strobes %0d, wait %0d, final code %0d", name, entry, strobes,
                 first_strobe - entry - 12, CODE);
    endtask

    initial begin
        $display("reset and normal mode");

        // Apply reset with pins idle
        GAIN = 5'd0; PD = 1'b0; TSEL = 2'd0; TEST_EN = 1'b1; RST_N = 1'b0;
        #10;
        count_unknowns();
        RST_N = 1'b1;
        TEST_EN = 1'b0;
        #10;
        count_unknowns();

        // Pass pins through with no clock
        for (int value = 0; value < 32; value++) begin
            GAIN = value[4:0]; PD = value[0];
            #5 check(CODE === value[4:0] && PD_INT === value[0] && TMUX_EN === 0 && STROBE === 0,
                     "pin pass-through");
        end

        // Ignore the clock in normal mode
        clock_on = 1;
        GAIN = 5'd9; PD = 1'b1;
        repeat (100) @(posedge TCLK);
        check(CODE === 5'd9 && PD_INT === 1'b1 && TMUX_EN === 0 && STROBE === 0,
              "clocked normal mode");

        // Run a full sequence per monitor select
        for (int select = 0; select < 4; select++) begin
            run_sequence(select[1:0], $sformatf("sequence TSEL %0d", select));
            TEST_EN = 1'b0;
            #10 check(CODE === 5'd21 && PD_INT === 1'b1 && TMUX_EN === 0 && STROBE === 0,
                     "exit to pins");
            repeat (5) @(posedge TCLK);
        end

        // Stop TCLK mid-sequence, then drop TEST_EN
        $display("clock stopped before exit");
        GAIN = 5'd3; PD = 1'b1; TSEL = 2'd2;
        @(negedge TCLK) TEST_EN = 1'b1;
        repeat (300) @(posedge TCLK);
        #5 clock_on = 0;
        #200 TEST_EN = 1'b0;
        #10 check(CODE === 5'd3 && PD_INT === 1'b1 && TMUX_EN === 0 && STROBE === 0,
                 "exit with TCLK stopped");
        #500 clock_on = 1;
        run_sequence(2'd1, "re-entry after stopped clock");
        TEST_EN = 1'b0;

        // Pulse TEST_EN for less than two cycles
        $display("short TEST_EN pulses");
        GAIN = 5'd3;
        for (int width = 5; width < 100; width += 10) begin
            repeat (4) @(posedge TCLK);
            #3 TEST_EN = 1'b1;
            #(width) TEST_EN = 1'b0;
            #10 check(CODE === 5'd3 && PD_INT === 1'b1 && TMUX_EN === 0 && STROBE === 0,
                     $sformatf("after %0d ns pulse", width));
            repeat (20) @(posedge TCLK);
            check(CODE === 5'd3 && PD_INT === 1'b1 && TMUX_EN === 0 && STROBE === 0,
                  $sformatf("settled after %0d ns pulse", width));
        end
        run_sequence(2'd3, "entry after short pulses");

        // Reset in the middle of a sequence
        $display("reset mid-sequence");
        TEST_EN = 1'b0;
        repeat (3) @(posedge TCLK);
        @(negedge TCLK) TEST_EN = 1'b1;
        repeat (200) @(posedge TCLK);
        RST_N = 1'b0;
        #10 check(CODE === 5'd21 && PD_INT === 1'b1 && TMUX_EN === 0 && STROBE === 0,
                 "reset clears test mode");
        #100 RST_N = 1'b1;
        TEST_EN = 1'b0;
        run_sequence(2'd0, "entry after reset");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
