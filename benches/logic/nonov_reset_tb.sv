`timescale 1ns / 1ps

// Power-up with clk low, with clk high, and with clk unknown until 50 ns: after settling, and
// with clk held at each level for 1 ms, no output may be X or Z.
module nonov_reset_tb;

    string sdf;
    logic clk_lo = 1'b0, clk_hi = 1'b1, clk_late = 1'bx;
    wire [1:0] ph_lo, ph_hi, ph_late;

    odelia_nonov dut_lo (.clk(clk_lo), .ph1(ph_lo[0]), .ph2(ph_lo[1]));
    odelia_nonov dut_hi (.clk(clk_hi), .ph1(ph_hi[0]), .ph2(ph_hi[1]));
    odelia_nonov dut_late (.clk(clk_late), .ph1(ph_late[0]), .ph2(ph_late[1]));

    int unknowns = 0;
    int samples = 0;

    task automatic sample(input string when);
        foreach (ph_lo[i]) begin
            samples += 3;
            if ($isunknown(ph_lo[i])) begin unknowns++; $display("unknown: dut_lo ph%0d %s", i + 1, when); end
            if ($isunknown(ph_hi[i])) begin unknowns++; $display("unknown: dut_hi ph%0d %s", i + 1, when); end
            if ($isunknown(ph_late[i])) begin unknowns++; $display("unknown: dut_late ph%0d %s", i + 1, when); end
        end
    endtask

    initial begin
        if (!$value$plusargs("sdf=%s", sdf)) begin
            $fatal(1, "nonov_reset_tb: needs +sdf=FILE");
        end
        $sdf_annotate(sdf, dut_lo);
        $sdf_annotate(sdf, dut_hi);
        $sdf_annotate(sdf, dut_late);
        #50.0 clk_late = 1'b0;
        #50.0 sample("100 ns after power-up");
        #1.0e6 sample("after clk held 1 ms");
        clk_lo = 1'b1; clk_hi = 1'b0; clk_late = 1'b1;
        #100.0 sample("100 ns after clk changed");
        #1.0e6 sample("after clk held 1 ms at the other level");
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
