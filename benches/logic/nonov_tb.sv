`timescale 1ns / 1ps

module nonov_tb;

    localparam realtime period = 20000.0;
    localparam int periods = 50;
    localparam realtime dead_max = 10.0;

    // clk's share high: nominal and the two limits of the specification
    real duty[3] = '{0.5, 0.495, 0.505};

    realtime dead_min;
    string sdf;

    logic clk = 1'b1;
    wire ph1, ph2;

    odelia_nonov dut (.clk(clk), .ph1(ph1), .ph2(ph2));

    int failures = 0;
    int checks = 0;
    bit armed = 0;
    realtime dead_lo = 1.0e9, dead_hi = 0.0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    realtime t1r, t1f, t2r, t2f;
    int n1r = 0, n1f = 0, n2r = 0, n2f = 0;
    always @(posedge ph1) begin t1r = $realtime; n1r++; end
    always @(negedge ph1) begin t1f = $realtime; n1f++; end
    always @(posedge ph2) begin t2r = $realtime; n2r++; end
    always @(negedge ph2) begin t2f = $realtime; n2f++; end

    // every change of a phase, once running: never both high, never unknown
    always @(ph1, ph2) if (armed) begin
        check(!(ph1 === 1'b1 && ph2 === 1'b1), "ph1 and ph2 overlap");
        // one bit each: Icarus 13 reads $isunknown of a concatenation of wires as 1
        check(!$isunknown(ph1) && !$isunknown(ph2), $sformatf("a phase is unknown: ph1 %b ph2 %b", ph1, ph2));
    end

    // one half period of clk; at its end, the phases' edges since clk changed
    task automatic half(input logic level, input realtime length);
        realtime t0, dead;
        int c1r, c1f, c2r, c2f;
        c1r = n1r; c1f = n1f; c2r = n2r; c2f = n2f;
        clk = level;
        t0 = $realtime;
        #(length);
        if (level) begin
            check(n2f - c2f == 1 && n1r - c1r == 1 && n1f == c1f && n2r == c2r,
                  "clk rose: ph2 falls once and ph1 rises once");
            check(ph1 === 1'b1 && ph2 === 1'b0, "clk high: ph1 high, ph2 low");
            dead = t1r - t2f;
            check(t2f >= t0 && dead >= dead_min && dead <= dead_max,
                  $sformatf("clk rose: dead time %0.3f ns", dead));
        end else begin
            check(n1f - c1f == 1 && n2r - c2r == 1 && n2f == c2f && n1r == c1r,
                  "clk fell: ph1 falls once and ph2 rises once");
            check(ph1 === 1'b0 && ph2 === 1'b1, "clk low: ph1 low, ph2 high");
            dead = t2r - t1f;
            check(t1f >= t0 && dead >= dead_min && dead <= dead_max,
                  $sformatf("clk fell: dead time %0.3f ns", dead));
        end
        if (dead < dead_lo) dead_lo = dead;
        if (dead > dead_hi) dead_hi = dead;
    endtask

    // clk held at one level: no edge at all, and the parked phases
    task automatic hold(input logic level, input realtime length);
        int c;
        clk = level;
        #100.0;
        c = n1r + n1f + n2r + n2f;
        #(length);
        check(n1r + n1f + n2r + n2f == c, "no phase edge while clk is held");
        check(ph1 === level && ph2 === !level, $sformatf("clk held at %b: ph1 = clk, ph2 = !clk", level));
    endtask

    initial begin
        if (!$value$plusargs("sdf=%s", sdf) || !$value$plusargs("dead_min=%f", dead_min)) begin
            $fatal(1, "nonov_tb: needs +sdf=FILE and +dead_min=NS");
        end
        $sdf_annotate(sdf, dut);
        #1000.0;
        armed = 1;
        foreach (duty[i]) begin
            repeat (periods) begin
                half(1'b0, period * (1.0 - duty[i]));
                half(1'b1, period * duty[i]);
            end
        end
        hold(1'b1, 1.0e6);
        hold(1'b0, 1.0e6);
        $display("dead time %0.3f to %0.3f ns over %0d periods", dead_lo, dead_hi, periods * 3);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
