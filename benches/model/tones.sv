`timescale 1ns / 1ps

module model_tones;

    localparam real PI = 3.141592653589793;

    real    low_hz, high_hz, tone_dbm, lo_hz, lo_dbm, stop_ns;
    integer tones, record_ps;
    string  path;

    real        tone_amplitude, lo_amplitude, source, now;
    real        rf, lop, lon, ifp, ifn;
    real        vdd = 2.5, vlogic = 1.2, gnd = 0.0;
    logic [5:0] trim = 6'b100000;
    logic       cmp_clk = 1'b0;
    logic       cmp;
    integer     file;

    bq_downconverter dut (
        .rf(rf), .lop(lop), .lon(lon), .ifp(ifp), .ifn(ifn),
        .trim(trim), .cmp_clk(cmp_clk), .cmp(cmp),
        .vdd(vdd), .vlogic(vlogic), .gnd(gnd)
    );

    // generators into matched ports, so each port sees half the open-circuit voltage: rf from
    // 50 ohm, and the lo from 100 ohm differential split equally between lop and lon
    initial begin
        if (!$value$plusargs("low_hz=%f", low_hz) || !$value$plusargs("high_hz=%f", high_hz)
                || !$value$plusargs("tone_dbm=%f", tone_dbm) || !$value$plusargs("lo_hz=%f", lo_hz)
                || !$value$plusargs("lo_dbm=%f", lo_dbm) || !$value$plusargs("tones=%d", tones)
                || !$value$plusargs("stop_ns=%f", stop_ns) || !$value$plusargs("record_ps=%d", record_ps)
                || !$value$plusargs("out=%s", path)) begin
            $display("model_tones: missing plusarg");
            $fatal(1);
        end
        tone_amplitude = $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** (tone_dbm / 10.0));
        lo_amplitude   = $sqrt(8.0 * 100.0 * 1.0e-3 * 10.0 ** (lo_dbm / 10.0));
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_tones: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "time v(ifp) v(ifn) v(rfsource)");

        forever begin
            now    = $realtime * 1.0e-9;
            source = tone_amplitude * $sin(2.0 * PI * low_hz * now);
            if (tones == 2)
                source = source + tone_amplitude * $sin(2.0 * PI * high_hz * now);
            rf  = 0.5 * source;
            lop = 0.25 * lo_amplitude * $sin(2.0 * PI * lo_hz * now);
            lon = -lop;
            #1ps;
        end
    end

    always begin
        #(record_ps * 1ps);
        $fdisplay(file, "%.9e %.9e %.9e %.9e", $realtime * 1.0e-9, ifp, ifn, source);
        if ($realtime >= stop_ns) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
