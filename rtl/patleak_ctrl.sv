// Refresh request and missed-refresh flag, clocked by the precharge pulse.
module patleak_ctrl (
    input  logic PRE,
    input  logic ACK,
    input  logic RST_N,
    input  logic RDY,
    output logic REQ,
    output logic MISS
);

    logic ack_sampled;
    logic late;
    logic outage;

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
            late <= 1'b0;
        end else begin
            REQ  <= ~ack_sampled;
            late <= late | (ack_sampled ^ REQ);
        end
    end

    // SUPPLY OUTAGE
    // RDY falls when VDD leaves the comparator's range. The timer is blind until RDY
    // returns, which can outlast the cells' retention, so every fall sets MISS. The
    // pulse that RDY starts afterwards is an ordinary one.
    always_ff @(negedge RDY or negedge RST_N) begin
        if (!RST_N) outage <= 1'b0;
        else        outage <= 1'b1;
    end

    assign MISS = late | outage;

endmodule
