// Two tones into the model with range and enable events; writes the differential
// output every DECIMATE steps, from CAPTURE_US on, to OUT_FILE
`timescale 1ns / 1fs

module tb_capture;
    parameter PARAM_FILE = "lazgmc.params";
    parameter OUT_FILE   = "capture.txt";
    parameter int  RANGE      = 0;        // range at the start
    parameter real TSTEP_NS   = 1.0;
    parameter int  DECIMATE   = 10;
    parameter real AMPLITUDE  = 0.1;      // differential peak, V
    parameter real FREQ       = 2.0e5;
    parameter real AMPLITUDE2 = 0.0;
    parameter real FREQ2      = 8.0e6;
    parameter real CAPTURE_US = 0.0;
    parameter real STOP_US    = 100.0;
    // range flips at each of these times, enable goes low and high again at these; negative is never
    parameter real RANGE_AT1_US  = -1.0;
    parameter real RANGE_AT2_US  = -1.0;
    parameter real DISABLE_AT_US = -1.0;
    parameter real ENABLE_AT_US  = -1.0;

    localparam real PI = 3.14159265358979;

    real inp, inn, outp, outn, vcm;
    reg range_pin, enable;

    lazgmc #(.PARAM_FILE(PARAM_FILE), .TSTEP_NS(TSTEP_NS)) dut (
        .inp(inp), .inn(inn), .range(range_pin), .enable(enable),
        .outp(outp), .outn(outn), .vcm(vcm));

    real t, t_us, wave;
    integer fd, step, written;

    function automatic bit crossed(input real at_us, input real now_us);
        return at_us >= 0 && now_us >= at_us && now_us < at_us + TSTEP_NS * 1.0e-3;
    endfunction

    initial begin
        fd = $fopen(OUT_FILE, "w");
        if (fd == 0) $fatal(1, "tb_capture: cannot write '%s'", OUT_FILE);
        range_pin = RANGE;
        enable = 1;
        t = 0;
        step = 0;
        written = 0;
        while (t < STOP_US * 1.0e-6 - 0.5e-9 * TSTEP_NS) begin
            t_us = t * 1.0e6;
            if (crossed(RANGE_AT1_US, t_us) || crossed(RANGE_AT2_US, t_us)) range_pin = !range_pin;
            if (crossed(DISABLE_AT_US, t_us)) enable = 0;
            if (crossed(ENABLE_AT_US, t_us)) enable = 1;
            wave = AMPLITUDE * $sin(2 * PI * FREQ * t) + AMPLITUDE2 * $sin(2 * PI * FREQ2 * t);
            inp = 0.6 + wave / 2;
            inn = 0.6 - wave / 2;
            #(TSTEP_NS);
            if (t >= CAPTURE_US * 1.0e-6 - 0.5e-9 * TSTEP_NS && step % DECIMATE == 0) begin
                $fwrite(fd, "%.15e %.9e\n", t, outp - outn);
                written++;
            end
            step++;
            t = step * TSTEP_NS * 1.0e-9;
        end
        $fclose(fd);
        $display("samples_written = %0d", written);
        $finish;
    end
endmodule
