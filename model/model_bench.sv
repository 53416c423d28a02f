// Model run: one record of the bitstream at a DC or sine input, written one decision a line
`timescale 1ns / 1fs

`ifndef MODEL_PARAMS
`define MODEL_PARAMS
`endif

module model_bench;

    localparam real Period = 156.25;
    localparam real Pi = 3.14159265358979;
    localparam integer InputSteps = 2;

    logic clk = 1'b0;
    real vin = 0.0;
    logic [2:0] gain = 3'd0;
    logic short = 1'b0;
    logic dout;
    real x1, x2;

    modulator_model #(`MODEL_PARAMS) dut (
        .clk  (clk),
        .vin  (vin),
        .gain (gain),
        .short(short),
        .dout (dout),
        .x1   (x1),
        .x2   (x2)
    );

    // run settings
    integer cycles, skip, code, record, shorted, states;
    real dc, amplitude, frequency, x1_peak, x2_peak, cpu_start, x1_decided, x2_decided;
    string record_name, states_name;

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

    // input, held over half a period
    initial begin
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        forever begin
            vin = dc + amplitude * $sin(2.0 * Pi * frequency * $realtime * 1.0e-9);
            #(Period / InputSteps);
        end
    end

    // dout read at the clock's rising edge, where the controller counts
    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=N");
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (!$value$plusargs("gain=%d", code)) code = 0;
        if (!$value$plusargs("short=%d", shorted)) shorted = 0;
        if (!$value$plusargs("record=%s", record_name)) $fatal(1, "no +record=FILE");
        gain = code[2:0];
        short = shorted[0];
        record = $fopen(record_name, "w");
        if (record == 0) $fatal(1, "can't write %s", record_name);
        states = 0;
        if ($value$plusargs("states=%s", states_name)) begin
            states = $fopen(states_name, "w");
            if (states == 0) $fatal(1, "can't write %s", states_name);
        end
        x1_peak = 0.0;
        x2_peak = 0.0;

        // decision n is made at the rising edge n and read at the rising edge n + 1
        // Its states are taken at edge n, x1 as Cs2 held it from the fall before and x2 as the latch saw it.
        @(posedge clk);
        repeat (skip) @(posedge clk);
        x1_decided = dut.x1_sampled;
        x2_decided = x2;
        repeat (cycles) begin
            @(posedge clk);
            $fdisplay(record, "%0d", dout);
            if (states != 0) $fdisplay(states, "%.9e %.9e", x1_decided, x2_decided);
            x1_decided = dut.x1_sampled;
            x2_decided = x2;
        end
        $fclose(record);
        if (states != 0) $fclose(states);
        $display("x1_peak = %.5f", x1_peak);
        $display("x2_peak = %.5f", x2_peak);
        $finish;
    end

    // swings per side, after the start
    always @(negedge clk) begin
        #1;
        if ($realtime > 64.0 * Period) begin
            if (x1 / 2.0 > x1_peak) x1_peak = x1 / 2.0;
            if (-x1 / 2.0 > x1_peak) x1_peak = -x1 / 2.0;
            if (x2 / 2.0 > x2_peak) x2_peak = x2 / 2.0;
            if (-x2 / 2.0 > x2_peak) x2_peak = -x2 / 2.0;
        end
    end

endmodule
