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
//  - In power-down only the synchroniser is clocked: the code and valid flops run on a clock gated by the
//    synchronised enable, through the kit's integrated clock gate (sg13g2_lgcp_1: a latch transparent
//    while CLK is low, then an AND), so the gate's enable is synchronous to CLK and the gated clock cannot
//    glitch. After a wake the gated clock gives its first edge one period after EN is synchronised, which
//    is the edge whose word is the first to be flagged, so VALID timing is the same as with a free clock.
module sharloop_retime (
    input  logic       CLK,    // sample clock: high = track
    input  logic       EN,     // asynchronous enable, high = on
    input  logic [9:0] B,      // raw bits from the SAR register, B[9] first decided
    input  logic       DONE,   // high once the tenth decision is captured, until RST
    output logic [9:0] D,      // code, offset binary, in the CLK domain
    output logic       VALID   // D is the first or a later complete conversion after wake
);

    logic en_sync;  // EN sampled at the previous rising CLK; the one synchronising stage
    logic gclk;     // CLK while en_sync is high (the kit's clock gate)

    // Enable synchroniser: the only flop on the free-running clock; cleared asynchronously while EN is low.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) en_sync <= 1'b0;
        else     en_sync <= 1'b1;
    end

    sg13g2_lgcp_1 u_clock_gate (.GCLK(gclk), .CLK(CLK), .GATE(en_sync));

    // Code word: plain capture, no reset (its value is only read when VALID is high).
    always_ff @(posedge gclk) begin
        D <= B;
    end

    // Valid flag: cleared asynchronously while EN is low.
    always_ff @(posedge gclk or negedge EN) begin
        if (!EN) VALID <= 1'b0;
        else     VALID <= en_sync & DONE;
    end

endmodule
