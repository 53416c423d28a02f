// Reset test of the test controller in Icarus, from registers that start unknown
`timescale 1ns / 1ps

module reset_tb;

    localparam real Period = 156.25;
    localparam real DriveDelay = 20.0;
    localparam int ResetCycles = 4;
    localparam int TestCycles = 400;
    localparam int IdleCycles = 32;
    localparam int ReportedSamples = 10;

    // The bench drives the controller's inputs and reads its outputs, nothing more, so every register
    // inside starts at X as Icarus leaves it. Controller a leaves reset straight into a 256-cycle test,
    // controller b with test_en low.
    logic clk, rst_n, win256, dc_read, dout;
    logic test_en_a, test_en_b;
    logic [3:0] pins_a, pins_b;

    testctl controller_a (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en_a),
        .win256   (win256),
        .dc_read  (dc_read),
        .dout     (dout),
        .short    (pins_a[3]),
        .sdo      (pins_a[2]),
        .sdo_valid(pins_a[1]),
        .done     (pins_a[0])
    );

    testctl controller_b (
        .clk      (clk),
        .rst_n    (rst_n),
        .test_en  (test_en_b),
        .win256   (win256),
        .dc_read  (dc_read),
        .dout     (dout),
        .short    (pins_b[3]),
        .sdo      (pins_b[2]),
        .sdo_valid(pins_b[1]),
        .done     (pins_b[0])
    );

    // known inputs from the start
    initial begin
        clk = 1'b0;
        rst_n = 1'b1;
        test_en_a = 1'b1;
        test_en_b = 1'b1;
        win256 = 1'b1;
        dc_read = 1'b0;
        dout = 1'b0;
    end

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

    // dout from a 16-bit LFSR with a fixed seed, changed at the falling edge as the modulator's
    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        #(DriveDelay / 10.0);
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        dout = lfsr[0];
    end

    // outputs 1 ns after every clock edge, once reset is released
    string names[4] = '{"done", "sdo_valid", "sdo", "short"};
    logic checking = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;
    int reported = 0;
    int done_a = 0, done_b = 0;

    task automatic inspect(input string controller, input logic [3:0] pins);
        for (int index = 0; index < 4; index++) begin
            samples++;
            if (pins[index] !== 1'b0 && pins[index] !== 1'b1) begin
                unknown_outputs++;
                if (reported < ReportedSamples) begin
                    $display("unknown at %0.3f ns: controller %s %s = %b", $realtime, controller,
                             names[index], pins[index]);
                    reported++;
                end
            end
        end
    endtask

    always @(clk) begin
        #1;
        if (checking) begin
            inspect("a", pins_a);
            inspect("b", pins_b);
            if (pins_a[0] === 1'b1) done_a++;
            if (pins_b[0] === 1'b1) done_b++;
        end
    end

    initial begin
        // the registers must still be unknown, or the test proves nothing
        #1;
        if (pins_a !== 4'bxxxx || pins_b !== 4'bxxxx)
            $fatal(1, "outputs known before any reset (a = %b, b = %b)", pins_a, pins_b);

        // reset, then release: a into a test, b held out of test mode
        #(DriveDelay);
        rst_n = 1'b0;
        test_en_b = 1'b0;
        repeat (ResetCycles) @(negedge clk);
        #(DriveDelay);
        rst_n = 1'b1;
        checking = 1'b1;
        repeat (TestCycles) @(negedge clk);

        // a leaves test mode, b runs its own test
        #(DriveDelay);
        test_en_a = 1'b0;
        test_en_b = 1'b1;
        repeat (TestCycles) @(negedge clk);
        #(DriveDelay);
        test_en_b = 1'b0;
        repeat (IdleCycles) @(negedge clk);

        // both tests must have reached done, or part of the sequence went unchecked
        if (done_a == 0 || done_b == 0) $fatal(1, "a test never reached done (a %0d, b %0d)", done_a, done_b);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
