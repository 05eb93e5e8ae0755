// Swept tone on the model: low-frequency gain, then the -3 dB frequency by bisection
`timescale 1ns / 1fs

module tb_sweep;
    parameter PARAM_FILE = "lazgmc.params";
    parameter int    RANGE      = 0;
    parameter real   TSTEP_NS   = RANGE ? 0.25 : 1.0;
    parameter real   AMPLITUDE  = 0.01;    // differential peak, V

    localparam real PI = 3.14159265358979;
    localparam real F_NOMINAL = RANGE ? 4.0e6 : 1.0e6;

    real inp, inn, outp, outn, vcm;
    reg range_pin, enable;

    lazgmc #(.PARAM_FILE(PARAM_FILE), .TSTEP_NS(TSTEP_NS)) dut (
        .inp(inp), .inn(inn), .range(range_pin), .enable(enable),
        .outp(outp), .outn(outn), .vcm(vcm));

    // gain at one frequency: restart from rest, settle, then correlate whole periods
    task automatic gain_at(input real freq, output real gain);
        real t, t_settle, t_end, sum_sin, sum_cos, out, phase, common;
        integer periods, samples;
        enable = 0;
        #(TSTEP_NS);
        enable = 1;
        common = vcm;
        t_settle = 6.0 / F_NOMINAL;
        periods = $rtoi($ceil(3.0 * freq / F_NOMINAL));
        if (periods < 1) periods = 1;
        t_end = t_settle + periods / freq;
        t = 0;
        sum_sin = 0;
        sum_cos = 0;
        samples = 0;
        while (t < t_end) begin
            phase = 2 * PI * freq * t;
            inp = common + AMPLITUDE / 2 * $sin(phase);
            inn = common - AMPLITUDE / 2 * $sin(phase);
            #(TSTEP_NS);
            t = t + TSTEP_NS * 1.0e-9;
            if (t > t_settle) begin
                out = outp - outn;
                sum_sin = sum_sin + out * $sin(phase);
                sum_cos = sum_cos + out * $cos(phase);
                samples++;
            end
        end
        gain = 2.0 * $sqrt(sum_sin ** 2 + sum_cos ** 2) / samples / AMPLITUDE;
    endtask

    real gain_low, gain, target, f_low, f_high, f_mid;

    initial begin
        range_pin = RANGE;
        enable = 0;
        inp = 0;
        inn = 0;
        #(TSTEP_NS);

        gain_at(F_NOMINAL / 10, gain_low);
        target = gain_low / $sqrt(2.0);

        f_low = 0.4 * F_NOMINAL;
        f_high = 2.5 * F_NOMINAL;
        gain_at(f_low, gain);
        if (gain < target) $fatal(1, "tb_sweep: gain already below -3 dB at %g Hz", f_low);
        gain_at(f_high, gain);
        if (gain > target) $fatal(1, "tb_sweep: gain still above -3 dB at %g Hz", f_high);
        repeat (12) begin
            f_mid = $sqrt(f_low * f_high);
            gain_at(f_mid, gain);
            if (gain > target) f_low = f_mid;
            else f_high = f_mid;
        end

        $display("gain_db = %.6f", 20 * $log10(gain_low));
        $display("fc_hz = %.6e", $sqrt(f_low * f_high));
        $display("fc_ratio = %.6f", $sqrt(f_low * f_high) / F_NOMINAL);
        $finish;
    end
endmodule
