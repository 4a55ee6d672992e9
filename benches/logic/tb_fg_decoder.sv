// Range decoder check bench

`timescale 1ns / 1ps

// Kit delay cell at the bench's delay
// The delay is inertial, so a pulse shorter than one cell dies in the cell, as it does in the
// kit's slow inner stage.
module sky130_fd_sc_hd__dlygate4sd3_1 (
    input  logic A,
    output logic X
);
    assign #(tb_fg_decoder.cell_delay) X = A;
endmodule

module tb_fg_decoder;

    localparam real SKEW_NS = 2.0;
    localparam real SETTLE_LIMIT_NS = 100.0;
    localparam real STEP_NS = 100.0;

    // Delay of one line cell: the fastest kit Liberty view unloaded, typical, and the slow view
    // at 1.6 V and 100 C as loaded in the routed block
    real cell_delays [3] = '{0.35, 0.50, 1.40};

    logic [4:0] CODE;
    logic [4:0] TAP;
    logic       G2EN, G3EN;

    real cell_delay = 0.35;

    int failures = 0;
    int far_range = 0;
    int extra_moves = 0;
    int intermediate_codes = 0;
    int steps = 0;
    real settle_ns = 0.0;

    // Step under watch
    bit         watching = 0;
    logic [4:0] old_code, new_code;
    int         tap_moves, g2_moves, g3_moves;
    logic [4:0] last_tap;
    logic       last_g2, last_g3;
    realtime    last_output_move;

    int order [120][5];
    int step_bits [5];
    real step_arrival [5];
    int step_count;

    fg_decoder dut (.*);

    // Read the tap table once, from the module that the decoder latches
    logic [4:0] table_code, table_tap;
    logic       table_g2en, table_g3en;
    logic [4:0] tap_of [32];

    fg_range_map table_reader (.CODE(table_code), .TAP(table_tap), .G2EN(table_g2en), .G3EN(table_g3en));

    function automatic logic [1:0] range_of(input logic [4:0] code);
        return (code >= 22) ? 2'b11 : (code >= 11) ? 2'b01 : 2'b00;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t ps, cell delay %.2f ns: %s (TAP %0d G2EN %b G3EN %b)",
                         $time, cell_delay, what, TAP, G2EN, G3EN);
        end
    endtask

    // Watch every output move during a step
    always @(TAP or G2EN or G3EN) begin
        if (watching) begin
            logic [1:0] seen;
            seen = {G3EN, G2EN};
            last_output_move = $realtime;
            if (TAP !== last_tap) tap_moves++;
            if (G2EN !== last_g2) g2_moves++;
            if (G3EN !== last_g3) g3_moves++;
            last_tap = TAP;
            last_g2 = G2EN;
            last_g3 = G3EN;
            if (TAP !== tap_of[old_code] && TAP !== tap_of[new_code]) intermediate_codes++;
            if (seen !== range_of(old_code) && seen !== range_of(new_code)) begin
                far_range++;
                check(0, $sformatf("far range %b on %0d to %0d", seen, old_code, new_code));
            end
        end
    end

    task automatic check_outputs(input logic [4:0] code, input string what);
        check(TAP === tap_of[code] && {G3EN, G2EN} === range_of(code),
              $sformatf("%s: code %0d", what, code));
    endtask

    task automatic start_watch(input logic [4:0] from, input logic [4:0] to);
        old_code = from;
        new_code = to;
        tap_moves = 0;
        g2_moves = 0;
        g3_moves = 0;
        last_tap = TAP;
        last_g2 = G2EN;
        last_g3 = G3EN;
        last_output_move = $realtime;
        watching = 1;
    endtask

    // Close a step and check that each output moved at most once
    task automatic end_watch(input realtime last_bit, input string what);
        logic [1:0] from_range, to_range;
        int allowed;
        watching = 0;
        steps++;
        from_range = range_of(old_code);
        to_range = range_of(new_code);
        check_outputs(new_code, what);
        allowed = (tap_moves <= 1) && (g2_moves <= (from_range[0] != to_range[0]))
                  && (g3_moves <= (from_range[1] != to_range[1]));
        if (!allowed) begin
            extra_moves++;
            check(0, $sformatf("%s: TAP moved %0d times, G2EN %0d, G3EN %0d", what, tap_moves,
                               g2_moves, g3_moves));
        end
        if (last_output_move > last_bit && last_output_move - last_bit > settle_ns)
            settle_ns = last_output_move - last_bit;
        check(last_output_move - last_bit < SETTLE_LIMIT_NS, {what, ": slow to settle"});
    endtask

    // Move the listed bits one at a time at their arrival times
    task automatic step(input logic [4:0] to, input string what);
        realtime first_bit;
        real now;
        start_watch(CODE, to);
        first_bit = $realtime;
        now = 0.0;
        for (int index = 0; index < step_count; index++) begin
            if (step_arrival[index] > now) begin
                #(step_arrival[index] - now);
                now = step_arrival[index];
            end
            CODE[step_bits[index]] = to[step_bits[index]];
        end
        #(STEP_NS);
        end_watch(first_bit + now, what);
    endtask

    // List the 120 orders of five bits
    task automatic make_orders;
        int count = 0;
        for (int a = 0; a < 5; a++)
            for (int b = 0; b < 5; b++)
                for (int c = 0; c < 5; c++)
                    for (int d = 0; d < 5; d++)
                        for (int e = 0; e < 5; e++)
                            if (a != b && a != c && a != d && a != e && b != c && b != d
                                && b != e && c != d && c != e && d != e) begin
                                order[count][0] = a;
                                order[count][1] = b;
                                order[count][2] = c;
                                order[count][3] = d;
                                order[count][4] = e;
                                count++;
                            end
    endtask

    // Run one code pair in every order of its changed bits
    // Each order is taken once, from the permutation that puts the unchanged bits last and
    // in ascending order.
    task automatic run_pair(input logic [4:0] from, input logic [4:0] to);
        logic [4:0] changed;
        int count;
        bit canonical;
        changed = from ^ to;
        count = $countones(changed);

        CODE = from;
        #(STEP_NS);

        for (int permutation = 0; permutation < 120; permutation++) begin
            canonical = 1;
            for (int position = 0; position < 5; position++) begin
                if (position < count) canonical &= changed[order[permutation][position]];
                else if (changed[order[permutation][position]]) canonical = 0;
                else if (position > count
                         && order[permutation][position] < order[permutation][position - 1])
                    canonical = 0;
            end
            if (!canonical) continue;
            step_count = count;
            for (int index = 0; index < count; index++) step_bits[index] = order[permutation][index];

            // Spread the bits evenly over the skew
            for (int index = 0; index < count; index++)
                step_arrival[index] = (count > 1) ? SKEW_NS * index / (count - 1) : 0.0;
            step(to, $sformatf("%0d to %0d spread", from, to));
            step(from, $sformatf("%0d to %0d spread", to, from));

            // First bit alone, then the rest at the full skew
            for (int index = 1; index < count; index++) step_arrival[index] = SKEW_NS;
            step(to, $sformatf("%0d to %0d first early", from, to));
            step(from, $sformatf("%0d to %0d first early", to, from));

            // Last bit alone at the full skew
            for (int index = 0; index < count; index++)
                step_arrival[index] = (index == count - 1) ? SKEW_NS : 0.0;
            step(to, $sformatf("%0d to %0d last late", from, to));
            step(from, $sformatf("%0d to %0d last late", to, from));
        end
    endtask

    // Change the code again before the first change has passed the filter
    task automatic run_double(input logic [4:0] first, input logic [4:0] second,
                              input logic [4:0] third, input real gap_ns);
        realtime last_bit;
        CODE = first;
        #(STEP_NS);
        start_watch(first, third);
        CODE = second;
        #(gap_ns);
        CODE = third;
        last_bit = $realtime;
        #(STEP_NS);
        end_watch(last_bit, $sformatf("%0d to %0d to %0d, %.1f ns apart", first, second, third,
                                      gap_ns));
    endtask

    // Pulse one bit and check that nothing moves
    task automatic run_pulse(input logic [4:0] code, input int bit_index, input real width_ns);
        realtime last_bit;
        CODE = code;
        #(STEP_NS);
        start_watch(code, code);
        CODE[bit_index] = ~CODE[bit_index];
        #(width_ns);
        CODE[bit_index] = ~CODE[bit_index];
        last_bit = $realtime;
        #(STEP_NS);
        check(tap_moves == 0 && g2_moves == 0 && g3_moves == 0,
              $sformatf("%.1f ns pulse on bit %0d at code %0d moved an output", width_ns, bit_index,
                        code));
        end_watch(last_bit, $sformatf("pulse on bit %0d at code %0d", bit_index, code));
    endtask

    initial begin
        for (int code = 0; code < 32; code++) begin
            table_code = code;
            #1;
            tap_of[code] = table_tap;
        end
        make_orders();

        // Come up from power-on with no reset
        $display("power-on");
        CODE = 5'd19;
        #(SETTLE_LIMIT_NS);
        check(^{TAP, G2EN, G3EN} !== 1'bx, "unknown output after power-on");
        check_outputs(5'd19, "power-on");

        for (int index = 0; index < 3; index++) begin
            cell_delay = cell_delays[index];
            $display("cell delay %.2f ns", cell_delay);

            // Map every code
            for (int code = 0; code < 32; code++) begin
                CODE = code[4:0];
                #(STEP_NS);
                check_outputs(code[4:0], "map");
            end

            // Step every code pair both ways
            for (int from = 0; from < 32; from++)
                for (int to = from + 1; to < 32; to++)
                    run_pair(from[4:0], to[4:0]);
            $display("  %0d steps so far, failures %0d", steps, failures);

            // Change again inside the filter
            for (int gap_index = 0; gap_index < 3; gap_index++) begin
                run_double(5'd10, 5'd21, 5'd22, 3.0 * cell_delays[gap_index]);
                run_double(5'd15, 5'd16, 5'd17, 3.0 * cell_delays[gap_index]);
                run_double(5'd5, 5'd15, 5'd25, 3.0 * cell_delays[gap_index]);
                run_double(5'd21, 5'd22, 5'd21, 3.0 * cell_delays[gap_index]);
                run_double(5'd16, 5'd15, 5'd16, 3.0 * cell_delays[gap_index]);
            end

            // Single-bit pulses
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                run_pulse(5'd15, bit_index, 0.5);
                run_pulse(5'd15, bit_index, 2.0);
                run_pulse(5'd21, bit_index, 1.0);
            end
        end

        $display("steps = %0d", steps);
        $display("far_range = %0d", far_range);
        $display("extra_moves = %0d", extra_moves);
        $display("intermediate_codes = %0d", intermediate_codes);
        $display("settle_ns = %.2f", settle_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
