// One or two tones into the model; output amplitudes at the harmonics and the
// third-order products, from a window of whole periods after settling
`timescale 1ns / 1fs

module tb_tone;
    parameter PARAM_FILE = "lazgmc.params";
    parameter int  RANGE     = 0;
    parameter real TSTEP_NS  = RANGE ? 0.25 : 1.0;
    parameter real AMPLITUDE = 0.114;   // differential peak of the first tone, V
    parameter real FREQ      = 2.0e5;
    parameter real AMPLITUDE2 = 0.0;    // second tone, off when zero
    parameter real FREQ2     = 2.2e5;
    parameter real SETTLE_US = 10.0;
    parameter real WINDOW_US = 5.0;     // whole periods of every tone
    parameter int  HARMONICS = 10;

    localparam real PI = 3.14159265358979;

    real inp, inn, outp, outn, vcm;
    reg range_pin, enable;

    lazgmc #(.PARAM_FILE(PARAM_FILE), .TSTEP_NS(TSTEP_NS)) dut (
        .inp(inp), .inn(inn), .range(range_pin), .enable(enable),
        .outp(outp), .outn(outn), .vcm(vcm));

    // correlation bins: harmonics 1..HARMONICS of the first tone, then the second
    // tone and the products 2 f1 - f2 and 2 f2 - f1
    localparam int BINS = HARMONICS + 3;
    real bin_freq[BINS];
    real sum_sin[BINS], sum_cos[BINS];
    real t, input_wave, out, low, high, power;
    integer samples, k;

    function automatic real amplitude(input int bin);
        return 2.0 * $sqrt(sum_sin[bin] ** 2 + sum_cos[bin] ** 2) / samples;
    endfunction

    initial begin
        for (k = 0; k < HARMONICS; k++) bin_freq[k] = (k + 1) * FREQ;
        bin_freq[HARMONICS] = FREQ2;
        bin_freq[HARMONICS + 1] = 2 * FREQ - FREQ2;
        bin_freq[HARMONICS + 2] = 2 * FREQ2 - FREQ;
        for (k = 0; k < BINS; k++) begin
            sum_sin[k] = 0;
            sum_cos[k] = 0;
        end
        range_pin = RANGE;
        enable = 1;
        samples = 0;
        low = 1.0e9;
        high = -1.0e9;
        t = 0;

        while (t < (SETTLE_US + WINDOW_US) * 1.0e-6 - 0.5e-9 * TSTEP_NS) begin
            input_wave = AMPLITUDE * $sin(2 * PI * FREQ * t) + AMPLITUDE2 * $sin(2 * PI * FREQ2 * t);
            inp = 0.6 + input_wave / 2;
            inn = 0.6 - input_wave / 2;
            #(TSTEP_NS);
            if (t >= SETTLE_US * 1.0e-6 - 0.5e-9 * TSTEP_NS) begin
                out = outp - outn;
                for (k = 0; k < BINS; k++) begin
                    sum_sin[k] = sum_sin[k] + out * $sin(2 * PI * bin_freq[k] * t);
                    sum_cos[k] = sum_cos[k] + out * $cos(2 * PI * bin_freq[k] * t);
                end
                if (out < low) low = out;
                if (out > high) high = out;
                samples++;
            end
            t = t + TSTEP_NS * 1.0e-9;
        end

        power = 0;
        for (k = 1; k < HARMONICS; k++) power = power + amplitude(k) ** 2;
        $display("out_vpp = %.6e", high - low);
        $display("fundamental_v = %.6e", amplitude(0));
        for (k = 1; k < HARMONICS; k++) $display("h%0d_dbc = %.3f", k + 1, 20 * $log10(amplitude(k) / amplitude(0) + 1e-30));
        $display("thd_dbc = %.3f", 10 * $log10(power / amplitude(0) ** 2 + 1e-30));
        if (AMPLITUDE2 > 0) begin
            $display("tone2_v = %.6e", amplitude(HARMONICS));
            $display("im3_low_dbc = %.3f", 20 * $log10(amplitude(HARMONICS + 1) / amplitude(0) + 1e-30));
            $display("im3_high_dbc = %.3f", 20 * $log10(amplitude(HARMONICS + 2) / amplitude(0) + 1e-30));
        end
        $finish;
    end
endmodule
