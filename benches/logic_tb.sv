// Self-checking bench of the test controller driven by the modulator model's bitstream
`timescale 1ns / 1fs

module logic_tb;

    localparam real Period = 156.25;
    localparam real DriveDelay = 20.0;
    localparam real FullScale = 0.6;
    localparam int CountBits = 13;

    // The sequencer's first edge is the third after test_en rises, two being the release synchroniser's.
    localparam int FirstActiveEdge = 3;
    localparam int SettleEdges = 64;
    localparam int HoldEdges = 4;
    localparam int MaxEdges = 65536;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic win256 = 1'b0;
    logic dc_read = 1'b0;
    logic [2:0] gain = 3'd0;
    real vin = 0.0;
    logic dout, short, sdo, sdo_valid, done;
    real x1, x2;

    modulator_model model (
        .clk  (clk),
        .vin  (vin),
        .gain (gain),
        .short(short),
        .dout (dout),
        .x1   (x1),
        .x2   (x2)
    );

    testctl controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en),
        .win256   (win256),
        .dc_read  (dc_read),
        .dout     (dout),
        .short    (short),
        .sdo      (sdo),
        .sdo_valid(sdo_valid),
        .done     (done)
    );

    // clock as the board's: first rising edge at half a period
    initial begin
        #(Period / 2.0);
        forever begin
            clk = 1'b1;
            #(Period / 2.0);
            clk = 1'b0;
            #(Period / 2.0);
        end
    end

    // dout at every rising edge, where the controller counts
    int edges = 0;
    logic history[MaxEdges];

    always @(posedge clk) begin
        edges++;
        if (edges >= MaxEdges) $fatal(1, "the run passed %0d clock edges", MaxEdges);
        history[edges] = dout;
    end

    // pins that must stay quiet, watched at every strobe after the first release
    logic released = 1'b0;
    int sdo_stray = 0;
    int idle_stray = 0;
    int unknown = 0;

    // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so X and Z are
    // found by reduction XOR instead.
    always @(negedge clk) begin
        if (released) begin
            if ((^{short, sdo, sdo_valid, done}) === 1'bx) unknown++;
            if (sdo !== 1'b0 && sdo_valid !== 1'b1) sdo_stray++;
            if (test_en === 1'b0 && {short, sdo_valid, done} !== 3'b000) idle_stray++;
        end
    end

    // checks
    int failures = 0;

    task automatic report(input string name, input bit ok, input string got, input string expected);
        $display("check %s: %s (got %s, expected %s)", name, ok ? "pass" : "FAIL", got, expected);
        if (!ok) failures++;
    endtask

    task automatic check_equal(input string name, input int got, input int expected);
        report(name, got == expected, $sformatf("%0d", got), $sformatf("%0d", expected));
    endtask

    task automatic check_within(input string name, input real got, input real expected, input real tolerance);
        report(name, got >= expected - tolerance && got <= expected + tolerance, $sformatf("%0g", got),
               $sformatf("%0g +- %0g", expected, tolerance));
    endtask

    // what one test showed at the tester's strobes, in clock edges after test_en rose (-1 for never)
    int start_edge, edge_now;
    int short_rise, short_fall, short_pulses;
    int valid_rise, valid_strobes, valid_pulses;
    int done_rise, done_drops;
    int count;
    logic last_short, last_valid, last_done;

    task automatic enter(input bit shorted, input bit short_window, input int code, input real volts);
        @(negedge clk);
        #(DriveDelay);
        gain = code[2:0];
        vin = volts;
        dc_read = !shorted;
        win256 = short_window;
        test_en = 1'b1;
        start_edge = edges;
        edge_now = 0;
        short_rise = -1;
        short_fall = -1;
        short_pulses = 0;
        valid_rise = -1;
        valid_strobes = 0;
        valid_pulses = 0;
        done_rise = -1;
        done_drops = 0;
        count = 0;
        last_short = short;
        last_valid = sdo_valid;
        last_done = done;
    endtask

    // one strobe at the falling edge; the count is shifted in MSB first while sdo_valid is high
    task automatic strobe;
        @(negedge clk);
        edge_now = edges - start_edge;
        if (short === 1'b1 && last_short !== 1'b1) begin
            short_pulses++;
            if (short_rise < 0) short_rise = edge_now;
        end
        if (short !== 1'b1 && last_short === 1'b1 && short_fall < 0) short_fall = edge_now;
        if (sdo_valid === 1'b1) begin
            if (last_valid !== 1'b1) begin
                valid_pulses++;
                if (valid_rise < 0) valid_rise = edge_now;
            end
            valid_strobes++;
            count = (count << 1) | int'(sdo === 1'b1);
        end
        if (done === 1'b1 && last_done !== 1'b1 && done_rise < 0) done_rise = edge_now;
        if (done !== 1'b1 && last_done === 1'b1) done_drops++;
        last_short = short;
        last_valid = sdo_valid;
        last_done = done;
    endtask

    // strobes until done has held for a few clocks, or well past the expected end
    task automatic run_to_done(input int window);
        int limit;
        limit = FirstActiveEdge + SettleEdges + window + CountBits + 2 * HoldEdges;
        do strobe(); while (!(done_rise >= 0 && edge_now >= done_rise + HoldEdges) && edge_now < limit);
    endtask

    // test_en dropped between strobes; the pins must follow in the same instant
    task automatic leave(input string name);
        #(DriveDelay);
        test_en = 1'b0;
        #1;
        report({name, ".pins_on_leave"}, {short, sdo_valid, done, sdo} === 4'b0000,
               $sformatf("short sdo_valid done sdo = %b", {short, sdo_valid, done, sdo}), "0000");
    endtask

    // dout ones over the edges the controller must count
    function automatic int reference_count(input int window);
        int first;
        reference_count = 0;
        first = start_edge + FirstActiveEdge + SettleEdges;
        for (int edge_index = first; edge_index < first + window; edge_index++)
            reference_count += int'(history[edge_index] === 1'b1);
    endfunction

    task automatic check_test(input string name, input bit shorted, input int window, input real input_fs);
        int end_of_count;
        end_of_count = FirstActiveEdge + SettleEdges + window - 1;
        // 1% FS: full scale lies half the window from mid-scale
        check_within({name, ".count"}, count, (1.0 + input_fs) / 2.0 * window, 0.01 * window / 2.0);
        check_equal({name, ".window"}, count, reference_count(window));
        check_equal({name, ".valid_rise"}, valid_rise, end_of_count);
        check_equal({name, ".valid_length"}, valid_strobes, CountBits);
        check_equal({name, ".valid_pulses"}, valid_pulses, 1);
        check_equal({name, ".done_rise"}, done_rise, valid_rise + CountBits);
        check_equal({name, ".done_held"}, done_drops, 0);
        check_equal({name, ".short_rise"}, short_rise, shorted ? FirstActiveEdge : -1);
        check_equal({name, ".short_fall"}, short_fall, shorted ? done_rise + 1 : -1);
        check_equal({name, ".short_pulses"}, short_pulses, shorted ? 1 : 0);
    endtask

    // a whole test as a tester runs it; a shorted test keeps the tester's input on the pins
    task automatic full_test(input string name, input bit shorted, input bit short_window, input int code,
                             input real pin_fs);
        int window;
        window = short_window ? 256 : 4096;
        enter(shorted, short_window, code, pin_fs * FullScale / (code + 1));
        run_to_done(window);
        check_test(name, shorted, window, shorted ? 0.0 : pin_fs);
        leave(name);
        repeat (HoldEdges) strobe();
    endtask

    int normal_start;
    real normal_mean;

    initial begin
        // reset with test mode off
        repeat (4) @(negedge clk);
        #(DriveDelay);
        rst_n = 1'b1;
        released = 1'b1;
        repeat (8) @(negedge clk);

        // shorted counts at mid-scale, both windows
        full_test("short256", 1'b1, 1'b1, 0, 0.5);
        full_test("short4096", 1'b1, 1'b0, 0, 0.5);
        full_test("short256_g8", 1'b1, 1'b1, 7, -0.5);

        // readings at tester-applied DC inputs
        full_test("dc_g1_plus_quarter", 1'b0, 1'b0, 0, 0.25);
        full_test("dc_g1_minus_half", 1'b0, 1'b1, 0, -0.5);
        full_test("dc_g8_plus_half", 1'b0, 1'b0, 7, 0.5);
        full_test("dc_g8_minus_quarter", 1'b0, 1'b1, 7, -0.25);

        // abort mid-count, then enter again
        enter(1'b1, 1'b0, 0, 0.5 * FullScale);
        do strobe(); while (edge_now < FirstActiveEdge + SettleEdges + 2000);
        check_equal("abort.short_rise", short_rise, FirstActiveEdge);
        check_equal("abort.short_before", short === 1'b1 ? 1 : 0, 1);
        leave("abort");
        repeat (16) strobe();
        check_equal("abort.valid_pulses", valid_pulses, 0);
        check_equal("abort.done_rise", done_rise, -1);
        full_test("reentry", 1'b1, 1'b1, 0, 0.5);

        // leave in the middle of the shift, run normally, then test again
        enter(1'b1, 1'b1, 0, 0.5 * FullScale);
        do strobe(); while (valid_strobes < 5 && edge_now < FirstActiveEdge + SettleEdges + 256 + CountBits);
        check_equal("exit.bits_read", valid_strobes, 5);
        leave("exit");
        repeat (SettleEdges) strobe();
        normal_start = edges;
        repeat (1024) strobe();
        normal_mean = 0.0;
        for (int edge_index = normal_start + 1; edge_index <= normal_start + 1024; edge_index++)
            normal_mean += history[edge_index] === 1'b1 ? 2.0 / 1024.0 : 0.0;
        check_within("exit.normal_mean", normal_mean - 1.0, 0.5, 0.01);
        full_test("after_exit", 1'b1, 1'b1, 0, 0.5);

        // pins watched over the whole run
        check_equal("sdo_low_without_valid", sdo_stray, 0);
        check_equal("quiet_out_of_test", idle_stray, 0);
        check_equal("known_outputs", unknown, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
