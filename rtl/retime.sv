// sharloop_retime: moves the SAR code into the sample-clock domain and flags valid words.
//
// Architecture, "Blocks and budgets" (rtl/retime.sv) and "Wake and power-down":
//  - D captures B at each rising CLK. B and DONE hold for at least 0.5 ns after CLK rises, because the
//    register's reset (RST) rises that much later (design review R3).
//  - VALID at a rising edge = (EN as synchronised at the previous rising edge) AND DONE. The word captured at
//    edge k was sampled in the track phase that began at edge k-1, so it is flagged only if EN was high at
//    that edge (after one flop of synchronisation) and its tenth decision was made (DONE).
//  - VALID and the enable synchroniser are cleared asynchronously while EN is low (design review R4), so
//    VALID is 0 from the first instant of power-down and never starts unknown after a wake.
//  - The clock gate that leaves only the synchroniser clocked in power-down comes with a later issue.
module sharloop_retime (
    input  logic       CLK,    // sample clock: high = track
    input  logic       EN,     // asynchronous enable, high = on
    input  logic [9:0] B,      // raw bits from the SAR register, B[9] first decided
    input  logic       DONE,   // high once the tenth decision is captured, until RST
    output logic [9:0] D,      // code, offset binary, in the CLK domain
    output logic       VALID   // D is the first or a later complete conversion after wake
);

    logic en_sync;  // EN sampled at the previous rising CLK; the one synchronising stage

    // Code word: plain capture, no reset (its value is only read when VALID is high).
    always_ff @(posedge CLK) begin
        D <= B;
    end

    // Enable synchroniser and valid flag: cleared asynchronously while EN is low.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            en_sync <= 1'b0;
            VALID   <= 1'b0;
        end else begin
            en_sync <= 1'b1;
            VALID   <= en_sync & DONE;
        end
    end

endmodule
