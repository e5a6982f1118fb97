// ------------------------------------------------------------
// seq.sv  test-mode sequencer for the injected current and code
// ------------------------------------------------------------
`timescale 1ns / 1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       pd_n,
    output logic       tinj,
    output logic [3:0] tcode
);

    // pd_n synchroniser
    logic [2:0] pd_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pd_sync <= 3'b000;
        else        pd_sync <= {pd_sync[1:0], pd_n};
    end

    wire pd_fall = pd_sync[2] & ~pd_sync[1];

    // wake-ups counted modulo the cycle
    logic [1:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       phase <= 2'd0;
        else if (pd_fall) phase <= phase + 2'd1;
    end

    // Phase table: red, dark 1, infrared, dark 2. The code stays 0 because
    // with the pins open the DAC's current can only return through the
    // feedback strings, and the held code is shared by a pair anyway.
    logic       inject_next;
    logic [3:0] code_next;

    always_comb begin
        case (phase)
            2'd0:    begin inject_next = 1'b1; code_next = 4'd0; end
            2'd1:    begin inject_next = 1'b0; code_next = 4'd0; end
            2'd2:    begin inject_next = 1'b1; code_next = 4'd0; end
            default: begin inject_next = 1'b0; code_next = 4'd0; end
        endcase
    end

    // outputs change only while asleep
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tinj  <= 1'b0;
            tcode <= 4'd0;
        end else if (!pd_sync[1]) begin
            tinj  <= test_en & inject_next;
            tcode <= test_en ? code_next : 4'd0;
        end
    end

endmodule
