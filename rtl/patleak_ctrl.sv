// Refresh request and missed-refresh flag, clocked by the precharge pulse.
module patleak_ctrl (
    input  logic PRE,
    input  logic ACK,
    input  logic RST_N,
    output logic REQ,
    output logic MISS
);

    logic ack_sampled;

    // ACK SAMPLE
    // ACK is asynchronous to PRE, so it is taken by one flop on the rising edge and
    // used by both REQ and MISS on the falling edge, a whole pulse later.
    always_ff @(posedge PRE or negedge RST_N) begin
        if (!RST_N) ack_sampled <= 1'b0;
        else        ack_sampled <= ACK;
    end

    // REQUEST AND FLAG
    // An answered request toggles REQ; an open one holds it, which is also ~ACK.
    always_ff @(negedge PRE or negedge RST_N) begin
        if (!RST_N) begin
            REQ  <= 1'b0;
            MISS <= 1'b0;
        end else begin
            REQ  <= ~ack_sampled;
            MISS <= MISS | (ack_sampled ^ REQ);
        end
    end

endmodule
