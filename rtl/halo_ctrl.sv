// Sampling control for halo-sampler. A two-stage synchroniser releases the
// asynchronous reset, so SAMPLE_EN starts the phase generator on the second
// falling CLK edge after RST_N rises. A counter then waits eight samples for
// the boost capacitor to settle before it raises VALID. RST_N low clears both
// outputs at once.
module halo_ctrl (
    input  logic clk,
    input  logic rst_n,
    output logic sample_en,
    output logic valid
);

    localparam int SettleSamples = 8;

    logic       sync_first;
    logic [2:0] settle_count;

    // Every flip-flop takes the falling edge, so SAMPLE_EN moves at the start
    // of a hold phase and the first track phase after it is whole.

    // reset synchroniser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            sample_en  <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sample_en  <= sync_first;
        end
    end

    // settling counter
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
            valid        <= 1'b0;
        end else if (sample_en && !valid) begin
            settle_count <= settle_count + 3'd1;
            if (settle_count == 3'(SettleSamples - 1)) valid <= 1'b1;
        end
    end

endmodule
