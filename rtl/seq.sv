// seq: power-up sequencer of vicringmix (1.2 V logic, 50 MHz bench clock).
//
// EN is asynchronous: two flops synchronise it. Once the synchronised EN is high the
// biases start (BIAS_EN) and the IF clamp holds the IF pair's outputs together
// (CLAMP) for CLAMP_CYCLES clock cycles while the biases settle; CLAMP then drops and
// READY follows one cycle later. The synchronised EN low clears every output and the
// count in the same cycle. RST_N (active low, asynchronous) clears everything.
// VDD_OK (the VDD-present input cell on VDDD, low while the 2.5 V supply VDD is absent) holds
// the sequencer in reset as RST_N does, so with VDDD up first and EN high nothing starts, and
// READY is never raised, until VDD is there; the wake-up then runs whole from its release.
// Its release is asynchronous to the clock: at that instant every flop but the synchroniser's
// first holds its reset value at its input (en_sync[0] is 0 and the count branch clears), so
// only en_sync[0] can resolve late, and the synchroniser is there for that.
//
// Enable edge to READY: at most 3 cycles of synchroniser (edge phase included)
// + CLAMP_CYCLES + 1 = 22 cycles = 440 ns at 50 MHz (the wake-up limit is 500 ns).
`timescale 1ns / 1ps
module seq #(
    parameter int CLAMP_CYCLES = 18   // clamp hold; the specification allows at most 25
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic vdd_ok,              // VDD present (active high); low resets as RST_N does
    output logic bias_en,
    output logic clamp,
    output logic ready
);
    logic [1:0] en_sync;              // two-flop synchroniser of the asynchronous EN
    logic [4:0] count;                // counts clamp cycles, 0 .. CLAMP_CYCLES
    logic       en_s;
    logic       rst_n_i;              // RST_N and VDD present

    assign en_s = en_sync[1];
    assign rst_n_i = rst_n & vdd_ok;

    always_ff @(posedge clk or negedge rst_n_i) begin
        if (!rst_n_i) begin
            en_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], en};
        end
    end

    always_ff @(posedge clk or negedge rst_n_i) begin
        if (!rst_n_i) begin
            bias_en <= 1'b0;
            clamp   <= 1'b0;
            ready   <= 1'b0;
            count   <= '0;
        end else if (!en_s) begin
            bias_en <= 1'b0;
            clamp   <= 1'b0;
            ready   <= 1'b0;
            count   <= '0;
        end else if (!bias_en) begin
            bias_en <= 1'b1;          // biases and clamp start together
            clamp   <= 1'b1;
            count   <= 5'd1;
        end else if (clamp) begin
            if (count == 5'(CLAMP_CYCLES)) begin
                clamp <= 1'b0;        // clamp held CLAMP_CYCLES cycles
            end else begin
                count <= count + 5'd1;
            end
        end else begin
            ready <= 1'b1;            // one cycle after the clamp drops
        end
    end
endmodule
