// Stimulus of the model: the sensor's differential voltage about vcm as a piecewise-linear source
// (+stim=FILE, lines "time volts"), the chopping clock, the setting (+pwr0, +pwr1) and a record of
// the outputs (+record=FILE, every trec). The model bench gives every plusarg; a missing one stops
// the run.
`timescale 1ns / 1ps

module odelia_tb;
    parameter bit  SWAP = 1;
    parameter real STEP = 100e-9;

    real  inp, inn, outp, outn, vcm, ibias, vdd, vddc, vss, vin;
    logic clk, pwr0, pwr1;
    real  period, thigh, tstart, tend, trec;
    real  pt[$], pv[$];
    string stim, record;

    odelia #(.SWAP(SWAP), .STEP(STEP)) dut (.inp(inp), .inn(inn), .outp(outp), .outn(outn), .vcm(vcm), .ibias(ibias),
                               .clk(clk), .pwr0(pwr0), .pwr1(pwr1), .vdd(vdd), .vddc(vddc), .vss(vss));

    assign inp = vcm + vin / 2.0;
    assign inn = vcm - vin / 2.0;

    function automatic real need(input string name);
        real x;
        if (!$value$plusargs({name, "=%f"}, x)) $fatal(1, "odelia_tb: no +%s=", name);
        return x;
    endfunction

    // wait until absolute time t (s)
    task automatic upto(input real t);
        if (t * 1e9 > $realtime) #(t * 1e9 - $realtime);
    endtask

    initial begin
        string line, rest;
        int fd, n, lineno;
        real t, v;
        period = need("period");  thigh = need("thigh");  tstart = need("tstart");
        tend = need("tend");      trec = need("trec");
        vcm = need("vcm");        ibias = need("ibias");  vdd = need("vdd");  vddc = need("vddc");
        pwr0 = need("pwr0") != 0.0;  pwr1 = need("pwr1") != 0.0;
        vss = 0.0;
        if (!$value$plusargs("stim=%s", stim)) $fatal(1, "odelia_tb: no +stim=FILE");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "odelia_tb: no +record=FILE");
        fd = $fopen(stim, "r");
        if (fd == 0) $fatal(1, "odelia_tb: cannot read %s", stim);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            n = $sscanf(line, "%f %f %s", t, v, rest);
            if (n != 2 || (pt.size() > 0 && t < pt[pt.size() - 1]))
                $fatal(1, "odelia_tb: %s line %0d is not 'time volts' in order", stim, lineno);
            pt.push_back(t);
            pv.push_back(v);
        end
        $fclose(fd);
        if (pt.size() < 1 || pt[0] != 0.0) $fatal(1, "odelia_tb: %s does not start at time 0", stim);
        vin = pv[0];
    end

    // the source: flat between corners, ramps in 10 ns steps
    initial begin
        #0;
        for (int k = 0; k + 1 < pt.size(); k++) begin
            if (pv[k + 1] == pv[k]) begin
                vin = pv[k];
                upto(pt[k + 1]);
            end else begin
                for (real t = pt[k]; t < pt[k + 1]; t += 10e-9) begin
                    upto(t);
                    vin = pv[k] + (pv[k + 1] - pv[k]) * (t - pt[k]) / (pt[k + 1] - pt[k]);
                end
                upto(pt[k + 1]);
            end
        end
        vin = pv[pv.size() - 1];
    end

    // the clock: high (p1) for thigh of each period, starting tstart into its first p1
    initial begin
        #0;
        clk = 1;
        for (int k = 0; ; k++) begin
            upto(k * period - tstart + thigh);
            clk = 0;
            upto((k + 1) * period - tstart);
            clk = 1;
        end
    end

    initial begin
        int fd;
        #0;
        fd = $fopen(record, "w");
        if (fd == 0) $fatal(1, "odelia_tb: cannot write %s", record);
        $fdisplay(fd, "time vod voc");
        for (int k = 0; k * trec <= tend + 1e-12; k++) begin
            upto(k * trec);
            $fdisplay(fd, "%.9e %.12e %.9e", k * trec, outp - outn, (outp + outn) / 2.0);
        end
        $fclose(fd);
        $finish;
    end
endmodule
