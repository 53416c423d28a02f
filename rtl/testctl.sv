// Production test controller for drystone-baseband.
// Raising test_en shorts the modulator inputs (unless dc_read asks for the tester's own input), waits
// 64 clocks for the loop to settle, counts ones of dout over 4096 clocks (256 with win256), and shifts the
// 13-bit count out on sdo, MSB first, while sdo_valid is high. The controller sits in reset while rst_n or
// test_en is low and leaves it one synchronised clock later; short is gated by test_en outside the
// registers, so dropping test_en releases the inputs at once, even in the middle of a count.
`timescale 1ns / 1ps

module testctl (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic win256,
    input  logic dc_read,
    input  logic dout,
    output logic short,
    output logic sdo,
    output logic sdo_valid,
    output logic done
);

    localparam int SettleCycles = 64;
    localparam int CountBits = 13;

    typedef enum logic [1:0] {
        Settle,
        Count,
        Shift,
        Finished
    } state_t;

    // reset synchroniser
    logic reset_request_n;
    logic [1:0] release_sync;
    logic reset_n;

    assign reset_request_n = rst_n & test_en;

    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

    // sequencer
    state_t state;
    logic [CountBits-1:0] cycles;
    logic [CountBits-1:0] ones;
    logic [3:0] bit_index;
    logic short_request;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= Settle;
            cycles <= '0;
            ones <= '0;
            bit_index <= 4'(CountBits - 1);
            short_request <= 1'b0;
        end else begin
            case (state)
                Settle: begin
                    short_request <= !dc_read;
                    if (cycles == CountBits'(SettleCycles - 1)) begin
                        state <= Count;
                        cycles <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                Count: begin
                    ones <= ones + CountBits'(dout);
                    if (cycles == (win256 ? CountBits'(255) : CountBits'(4095))) begin
                        state <= Shift;
                        cycles <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                Shift: begin
                    if (bit_index == 4'd0) state <= Finished;
                    else bit_index <= bit_index - 1'b1;
                end

                Finished: short_request <= 1'b0;

                default: state <= Finished;
            endcase
        end
    end

    // outputs
    assign short = short_request & test_en;
    assign sdo_valid = (state == Shift);
    assign sdo = sdo_valid & ones[bit_index];
    assign done = (state == Finished);

endmodule
