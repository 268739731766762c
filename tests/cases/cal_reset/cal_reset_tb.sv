// Test input: reset released at sixteen phases of the clock through alym_rstsync into alym_cal.
`timescale 1ns/1ps
module cal_reset_tb #(parameter int PASSING_TAP_A = 2, parameter int PASSING_TAP_B = 2);
    localparam real PERIOD = 10.0;
    localparam int NONE = 8;                // a first passing tap that no tap reaches
    localparam int PASSING_TAP = (PASSING_TAP_A > PASSING_TAP_B) ? PASSING_TAP_A : PASSING_TAP_B;
    localparam int CODE = (PASSING_TAP + 1 > 7) ? 7 : PASSING_TAP + 1;
    localparam bit FAILS = PASSING_TAP >= NONE;

    logic CLK = 0, RST_N = 1;
    logic RSTS_N, CE, FSEL, READY, FAIL;
    logic [2:0] TAP;
    logic [15:0] Q = 16'h0000;
    int errors = 0;

    alym_rstsync sync (.CLK(CLK), .RST_N(RST_N), .RSTS_N(RSTS_N));
    alym_cal dut (.CLK(CLK), .RST_N(RSTS_N), .Q(Q), .CE(CE), .FSEL(FSEL), .TAP(TAP),
                  .READY(READY), .FAIL(FAIL));

    always #(PERIOD / 2) CLK = ~CLK;

    // FIXED ROWS
    // Row A reads right from PASSING_TAP_A on and row B from PASSING_TAP_B on; a read that is
    // too early finds every bitline still high. Q follows the request of the previous edge.
    always @(posedge CLK) begin
        if (CE && RSTS_N) begin
            if (FSEL)
                Q <= (TAP >= PASSING_TAP_B) ? 16'hAAAA : 16'hFFFF;
            else
                Q <= (TAP >= PASSING_TAP_A) ? 16'h5555 : 16'hFFFF;
        end
    end

    // CHECKS
    realtime release_time, sync_time;
    int rises_since_sync;
    bit in_reset = 1;

    always @(negedge RST_N) begin
        #0.01;
        if (RSTS_N !== 1'b0) begin errors++; $display("%0t: RSTS_N did not follow RST_N down", $realtime); end
    end

    always @(posedge RSTS_N) begin
        sync_time = $realtime;
        rises_since_sync = 0;
        if (CLK !== 1'b0) begin errors++; $display("%0t: RSTS_N rose while CLK was high", $realtime); end
        if (sync_time - release_time <= PERIOD || sync_time - release_time > 2 * PERIOD + 0.001) begin
            errors++; $display("%0t: RSTS_N rose %0.3f ns after the release", $realtime, sync_time - release_time);
        end
    end

    always @(posedge CLK) begin
        if (!in_reset && RSTS_N) begin
            rises_since_sync++;
            // CE is sampled here by the control: none at the first edge, a request at the second.
            if (rises_since_sync == 1 && CE !== 1'b0) begin
                errors++; $display("%0t: read requested at the first edge after the release", $realtime);
            end
            if (rises_since_sync == 2 && CE !== 1'b1) begin
                errors++; $display("%0t: no read requested at the second edge after the release", $realtime);
            end
        end
        if (in_reset && CE !== 1'b0) begin errors++; $display("%0t: CE high in reset", $realtime); end
    end

    // RELEASES
    // Offsets from a rising edge, in tenths of a period, and either side of both edges.
    real offsets [16] = '{0.02, 0.05, 0.1, 0.2, 0.3, 0.45, 0.49, 0.5, 0.51, 0.55, 0.7, 0.8, 0.9, 0.95, 0.98, 1.0};

    initial begin
        #1 RST_N = 0;
        #(2 * PERIOD);
        foreach (offsets[index]) begin
            @(posedge CLK);
            #(offsets[index] * PERIOD - 0.001);
            in_reset = 0;
            release_time = $realtime;
            RST_N = 1;
            repeat (5) @(posedge CLK);
            #(0.3 * PERIOD);
            RST_N = 0;
            in_reset = 1;
            #0.02;
            if (CE !== 1'b0 || READY !== 1'b0 || FAIL !== 1'b0) begin
                errors++; $display("%0t: outputs CE=%b READY=%b FAIL=%b in reset", $realtime, CE, READY, FAIL);
            end
        end

        // A whole calibration after the last release
        @(posedge CLK);
        #(0.25 * PERIOD);
        in_reset = 0;
        release_time = $realtime;
        RST_N = 1;
        repeat (32) @(posedge CLK);
        if (READY !== 1'b1 || FAIL !== FAILS || TAP !== CODE) begin
            errors++; $display("calibration ended READY=%b FAIL=%b TAP=%0d", READY, FAIL, TAP);
        end
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
