// Test input: a tone, or none, into the model; mean and swing of the output
`timescale 1ns / 1fs

module tb_probe;
    parameter PARAM_FILE = "lazgmc.params";
    parameter real TSTEP_NS  = 1.0;
    parameter int  RANGE     = 0;
    parameter int  ENABLE    = 1;
    parameter real AMPLITUDE = 0.0;     // differential peak, V
    parameter real FREQ      = 1.0e5;
    parameter real T_US      = 40.0;

    localparam real PI = 3.14159265358979;

    real inp, inn, outp, outn, vcm;
    reg range_pin, enable;

    lazgmc #(.PARAM_FILE(PARAM_FILE), .TSTEP_NS(TSTEP_NS)) dut (
        .inp(inp), .inn(inn), .range(range_pin), .enable(enable),
        .outp(outp), .outn(outn), .vcm(vcm));

    real t, out, sum_out, sum_p, sum_n, low, high;
    integer samples;

    initial begin
        range_pin = RANGE;
        enable = ENABLE;
        t = 0;
        sum_out = 0;
        sum_p = 0;
        sum_n = 0;
        samples = 0;
        low = 1.0e9;
        high = -1.0e9;
        while (t < T_US * 1.0e-6) begin
            inp = 0.6 + AMPLITUDE / 2 * $sin(2 * PI * FREQ * t);
            inn = 0.6 - AMPLITUDE / 2 * $sin(2 * PI * FREQ * t);
            #(TSTEP_NS);
            t = t + TSTEP_NS * 1.0e-9;
            if (t > T_US * 0.5e-6) begin
                out = outp - outn;
                sum_out = sum_out + out;
                sum_p = sum_p + outp;
                sum_n = sum_n + outn;
                if (out < low) low = out;
                if (out > high) high = out;
                samples++;
            end
        end
        $display("out_dc = %.9e", sum_out / samples);
        $display("out_pp = %.9e", high - low);
        $display("outp_mean = %.9e", sum_p / samples);
        $display("outn_mean = %.9e", sum_n / samples);
        $display("vcm = %.9e", vcm);
        $finish;
    end
endmodule
