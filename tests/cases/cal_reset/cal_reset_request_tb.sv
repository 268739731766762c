// Test input: alym_cal must not request a read while RST_N is low, and must request
// row A at the first clock edge after RST_N is released.
`timescale 1ns/1ps
module cal_reset_request_tb;
    logic CLK = 0, RST_N = 0;
    logic [15:0] Q = 16'hFFFF;
    logic CE, FSEL, READY, FAIL;
    logic [2:0] TAP;
    int errors = 0;

    alym_cal dut (.CLK(CLK), .RST_N(RST_N), .Q(Q), .CE(CE), .FSEL(FSEL), .TAP(TAP),
                  .READY(READY), .FAIL(FAIL));

    always #5 CLK = ~CLK;

    initial begin
        // Reset held over three rising edges, CE sampled just before each.
        repeat (3) begin
            #4.5;
            if (CE !== 1'b0) begin errors++; $display("CE=%b with RST_N low at %0t", CE, $time); end
            #5.5;
        end
        // Released 0.2 ns after a rising edge, as the macro benches release it.
        #0.2 RST_N = 1;
        #4.0;
        if (CE !== 1'b1 || FSEL !== 1'b0) begin
            errors++; $display("CE=%b FSEL=%b before the first edge after release", CE, FSEL);
        end
        // Asserted again in mid-calibration: the request ends at once.
        #20 RST_N = 0;
        #0.1;
        if (CE !== 1'b0) begin errors++; $display("CE=%b just after RST_N fell", CE); end
        $display("errors = %0d", errors);
        $finish;
    end
endmodule
