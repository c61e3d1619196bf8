// Functional check of the R1 Verilog models: ties drive their constant,
// taps and fillers elaborate with no ports. Prints VERILOG-R1 PASS/FAIL.
`timescale 1ns / 1ps
module tb_r1;
    wire hi1, hi2, lo1, lo2;
    wicktap__tiehi_1 u_hi1 (.HI(hi1));
    wicktap__tiehi_2 u_hi2 (.HI(hi2));
    wicktap__tielo_1 u_lo1 (.LO(lo1));
    wicktap__tielo_2 u_lo2 (.LO(lo2));
    wicktap__tap_1 u_tap1 ();
    wicktap__tap_2 u_tap2 ();
    wicktap__fill_1 u_f1 ();
    wicktap__fill_2 u_f2 ();
    wicktap__fill_4 u_f4 ();
    wicktap__fill_8 u_f8 ();
    integer errors = 0;
    initial begin
        #1;
        if (hi1 !== 1'b1) begin errors = errors + 1; $display("FAIL tiehi_1 HI=%b", hi1); end
        if (hi2 !== 1'b1) begin errors = errors + 1; $display("FAIL tiehi_2 HI=%b", hi2); end
        if (lo1 !== 1'b0) begin errors = errors + 1; $display("FAIL tielo_1 LO=%b", lo1); end
        if (lo2 !== 1'b0) begin errors = errors + 1; $display("FAIL tielo_2 LO=%b", lo2); end
        if (errors == 0) $display("VERILOG-R1 PASS"); else $display("VERILOG-R1 FAIL errors=%0d", errors);
        $finish;
    end
endmodule
