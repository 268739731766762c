// Calibration state machine that picks the sense-enable tap after reset.
module alym_cal (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:0] Q,
    output logic        CE,
    output logic        FSEL,
    output logic [2:0]  TAP,
    output logic        READY,
    output logic        FAIL
);

    localparam logic [1:0] READ_A = 2'd0;   // request fixed row A
    localparam logic [1:0] READ_B = 2'd1;   // request row B, check row A
    localparam logic [1:0] CHECK_B = 2'd2;  // check row B
    localparam logic [1:0] START = 2'd3;    // no request

    logic [2:0] tap;
    logic [1:0] step;
    logic       done;

    // COMPARE TREES
    logic [7:0] even_bits, odd_bits;
    logic       match_a, match_b;

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            even_bits[i] = Q[2*i];
            odd_bits[i]  = Q[2*i+1];
        end
    end

    assign match_a = (&even_bits) & ~(|odd_bits);   // 0x5555
    assign match_b = (&odd_bits) & ~(|even_bits);   // 0xAAAA

    // NEXT TAP
    // Tap 7 saturates, so the failing and the passing exit of the last tap share one path.
    // The code is the first passing tap plus one, the margin for the temperature drift after
    // reset. The fixed rows read about as slow as the slowest data cell under mismatch, so the
    // data need no tap of their own.
    logic       last_tap;
    logic [2:0] tap_next;

    assign last_tap = &tap;
    assign tap_next = last_tap ? tap : tap + 3'd1;

    // STATE
    // Once done, step[0] holds FAIL, which keeps the register count at six.
    // Reset leaves the logic in START, which requests nothing, so the first read is set one clock
    // after the release and never by the edge that meets the control's own reset release.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            tap  <= 3'd0;
            step <= START;
            done <= 1'b0;
        end else if (!done) begin
            case (step)
                READ_A: step <= READ_B;

                READ_B:
                    if (match_a) begin
                        step <= CHECK_B;
                    end else begin
                        tap  <= tap_next;
                        step <= {1'b0, last_tap};
                        done <= last_tap;
                    end

                CHECK_B:
                    if (match_b) begin
                        tap  <= tap_next;
                        step <= READ_A;
                        done <= 1'b1;
                    end else begin
                        tap  <= tap_next;
                        step <= {1'b0, last_tap};
                        done <= last_tap;
                    end

                START: step <= READ_A;
            endcase
        end
    end

    // OUTPUTS
    assign CE    = ~done & ~step[1];
    assign FSEL  = ~done & step[0];
    assign TAP   = tap;
    assign READY = done;
    assign FAIL  = done & step[0];

endmodule
