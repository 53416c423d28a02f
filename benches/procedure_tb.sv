// Production test procedure run on the model: shorted and DC readings at every gain code, read from sdo
`timescale 1ns / 1fs

`ifndef MODEL_PARAMS
`define MODEL_PARAMS
`endif

module procedure_tb;

    localparam real Period = 156.25;
    localparam real DriveDelay = 20.0;
    localparam int CountBits = 13;
    localparam int Window = 4096;
    localparam int Limit = 2 + 64 + Window + CountBits + 8;
    localparam real TestInput = 0.5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic dc_read = 1'b0;
    logic [2:0] gain = 3'd0;
    real vin = 0.0;
    logic dout, short, sdo, sdo_valid, done;
    real x1, x2;

    modulator_model #(`MODEL_PARAMS) model (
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
        .win256   (1'b0),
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

    // one test: pins set between clock edges, count read at the falling edges while sdo_valid is high
    task automatic reading(input int code, input string kind, input real volts);
        int count, bits, strobes;
        @(negedge clk);
        #(DriveDelay);
        gain = code[2:0];
        vin = volts;
        dc_read = kind != "short";
        test_en = 1'b1;

        count = 0;
        bits = 0;
        strobes = 0;
        do begin
            @(negedge clk);
            strobes++;
            if (sdo_valid === 1'b1) begin
                count = (count << 1) | int'(sdo === 1'b1);
                bits++;
            end
        end while (done !== 1'b1 && strobes < Limit);
        if (done !== 1'b1 || bits != CountBits)
            $fatal(1, "code %0d %s: %0d bits read, done = %b after %0d clocks", code, kind, bits, done,
                   strobes);
        $display("reading code=%0d input=%s volts=%.12e window=%0d count=%0d", code, kind, volts, Window,
                 count);

        #(DriveDelay);
        test_en = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    initial begin
        // the model's own values, for the comparison
        $display("parameter offset1 = %.12e", model.offset1);
        $display("parameter vref = %.12e", model.vref);
        $display("parameter g_dac = %.12e", model.g_dac);
        $display("parameter r_drive = %.12e", model.r_drive);
        $display("parameter a0_1 = %.12e", model.a0_1);
        $display("parameter b = %.12e", model.b);
        $display("parameter c = %.12e", model.c);
        $display("parameter g_in0 = %.12e", model.g_in0);
        $display("parameter g_in1 = %.12e", model.g_in1);
        $display("parameter g_in2 = %.12e", model.g_in2);
        $display("parameter g_in3 = %.12e", model.g_in3);
        $display("parameter g_in4 = %.12e", model.g_in4);
        $display("parameter g_in5 = %.12e", model.g_in5);
        $display("parameter g_in6 = %.12e", model.g_in6);
        $display("parameter g_in7 = %.12e", model.g_in7);

        repeat (4) @(negedge clk);
        #(DriveDelay);
        rst_n = 1'b1;

        // shorted with both pins at the common mode (0 V differential), then half of the nominal full scale
        // each way, at every code
        for (int code = 0; code < 8; code++) begin
            reading(code, "short", 0.0);
            reading(code, "plus", TestInput * model.vref / (code + 1));
            reading(code, "minus", -TestInput * model.vref / (code + 1));
        end
        $finish;
    end

endmodule
