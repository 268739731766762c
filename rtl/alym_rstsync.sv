// Behavioural view of the transistor reset synchroniser alym_rstsync.
module alym_rstsync (
    input  logic CLK,
    input  logic RST_N,
    output logic RSTS_N
);

    logic first;

    // Asserts at once and releases on the second falling edge, half a clock away from the
    // rising edge that sets an access.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            first  <= 1'b0;
            RSTS_N <= 1'b0;
        end else begin
            first  <= 1'b1;
            RSTS_N <= first;
        end
    end

endmodule
