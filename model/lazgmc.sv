// lazgmc: timed real-number model of the fourth-order gm-C low-pass filter.
// We keep every node as its differential voltage and integrate, once every TSTEP_NS,
// the sum of its units' currents Gm (v_in - v_os) - g_out v into the node's
// single-ended capacitance, as in the transistors, where each node's two sides hold
// equal and opposite charge. Both the unit's input curve and what its output draws
// carry odd terms from the unit's DC sweeps, and the input curve is clipped at the
// edge of the sweep it was fitted on. Each node also loses what its admittance at the
// range's nominal cutoff shows beyond its units' DC output conductance (the cmfb sense
// lines and the unit inputs, whose loss grows with frequency), and each unit leads by
// the time that its measured phase at that cutoff gives. The buffer is one pole. Every parameter comes
// from a file of "name value" lines, which is refused whole if a line is garbled,
// a name unknown or repeated, or a name missing.
`timescale 1ns / 1fs

module lazgmc #(
    parameter        PARAM_FILE = "lazgmc.params",
    parameter real   TSTEP_NS   = 0.1
) (
    input  real inp,
    input  real inn,
    input  wire range,     // 0: 1 MHz, 1: 4 MHz
    input  wire enable,
    output real outp,
    output real outn,
    output real vcm
);
    localparam real DT = TSTEP_NS * 1.0e-9;
    localparam real PI = 3.14159265358979;

    // parameters, in SI units
    real gm, gout, gout_a3, curve_a3, curve_a5, curve_a7, curve_vmax;
    real vos_a_g1, vos_a_g2, vos_a_g3, vos_a_gq, vos_b_g1, vos_b_g2, vos_b_g3, vos_b_gq;
    real c_xa_1mhz, c_ya_1mhz, c_xb_1mhz, c_yb_1mhz;
    real c_xa_4mhz, c_ya_4mhz, c_xb_4mhz, c_yb_4mhz;
    real g_xa_1mhz, g_ya_1mhz, g_xb_1mhz, g_yb_1mhz;
    real g_xa_4mhz, g_ya_4mhz, g_xb_4mhz, g_yb_4mhz;
    real unit_tau_1mhz, unit_tau_4mhz;
    real buf_gain, buf_bw_hz, buf_vos;
    real vcm_v, out_cm_v, off_p_v, off_n_v, off_vcm_v;

    localparam int COUNT = 41;
    string names[COUNT];
    real values[COUNT];
    bit seen[COUNT];

    // node states: x and y of each biquad, the buffer output
    real xa, ya, xb, yb, vb;
    real c_xa, c_ya, c_xb, c_yb;
    real g_xa, g_ya, g_xb, g_yb;
    real tau;
    real u, u_last, xa_last, ya_last, xb_last, yb_last;
    real du, dxa, dya, dxb, dyb;
    real buf_step;   // exact step of the buffer's pole, stable at any bandwidth

    function automatic real unit(input real v);
        real clipped;
        clipped = v > curve_vmax ? curve_vmax : (v < -curve_vmax ? -curve_vmax : v);
        return gm * clipped + curve_a3 * clipped ** 3 + curve_a5 * clipped ** 5 + curve_a7 * clipped ** 7;
    endfunction

    // current that one unit's output draws from its node, odd in the node voltage
    function automatic real load(input real v);
        return gout * v + gout_a3 * v ** 3;
    endfunction

    function automatic int position(input string name);
        for (int k = 0; k < COUNT; k++) if (names[k] == name) return k;
        return -1;
    endfunction

    task automatic read_params;
        integer fd, count, line_number, k;
        string line, name, rest;
        real value, c_min;
        names = '{
            "gm", "gout", "gout_a3", "curve_a3", "curve_a5", "curve_a7", "curve_vmax",
            "vos_a_g1", "vos_a_g2", "vos_a_g3", "vos_a_gq", "vos_b_g1", "vos_b_g2", "vos_b_g3", "vos_b_gq",
            "c_xa_1mhz", "c_ya_1mhz", "c_xb_1mhz", "c_yb_1mhz",
            "c_xa_4mhz", "c_ya_4mhz", "c_xb_4mhz", "c_yb_4mhz",
            "g_xa_1mhz", "g_ya_1mhz", "g_xb_1mhz", "g_yb_1mhz",
            "g_xa_4mhz", "g_ya_4mhz", "g_xb_4mhz", "g_yb_4mhz",
            "unit_tau_1mhz", "unit_tau_4mhz",
            "buf_gain", "buf_bw_hz", "buf_vos",
            "vcm_v", "out_cm_v", "off_p_v", "off_n_v", "off_vcm_v"};
        fd = $fopen(PARAM_FILE, "r");
        if (fd == 0) $fatal(1, "lazgmc: cannot open parameter file '%s'", PARAM_FILE);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            rest = "";
            name = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count != 2)
                $fatal(1, "lazgmc: %s line %0d is not 'name value': %s", PARAM_FILE, line_number, line);
            k = position(name);
            if (k < 0)
                $fatal(1, "lazgmc: %s line %0d: unknown parameter '%s'", PARAM_FILE, line_number, name);
            if (seen[k])
                $fatal(1, "lazgmc: %s line %0d: '%s' given twice", PARAM_FILE, line_number, name);
            values[k] = value;
            seen[k] = 1;
        end
        $fclose(fd);
        for (k = 0; k < COUNT; k++)
            if (!seen[k]) $fatal(1, "lazgmc: %s has no '%s'", PARAM_FILE, names[k]);

        gm = values[position("gm")];                 gout = values[position("gout")];
        gout_a3 = values[position("gout_a3")];
        curve_a3 = values[position("curve_a3")];     curve_a5 = values[position("curve_a5")];
        curve_a7 = values[position("curve_a7")];
        curve_vmax = values[position("curve_vmax")];
        vos_a_g1 = values[position("vos_a_g1")];  vos_a_g2 = values[position("vos_a_g2")];
        vos_a_g3 = values[position("vos_a_g3")];  vos_a_gq = values[position("vos_a_gq")];
        vos_b_g1 = values[position("vos_b_g1")];  vos_b_g2 = values[position("vos_b_g2")];
        vos_b_g3 = values[position("vos_b_g3")];  vos_b_gq = values[position("vos_b_gq")];
        c_xa_1mhz = values[position("c_xa_1mhz")];  c_ya_1mhz = values[position("c_ya_1mhz")];
        c_xb_1mhz = values[position("c_xb_1mhz")];  c_yb_1mhz = values[position("c_yb_1mhz")];
        c_xa_4mhz = values[position("c_xa_4mhz")];  c_ya_4mhz = values[position("c_ya_4mhz")];
        c_xb_4mhz = values[position("c_xb_4mhz")];  c_yb_4mhz = values[position("c_yb_4mhz")];
        g_xa_1mhz = values[position("g_xa_1mhz")];  g_ya_1mhz = values[position("g_ya_1mhz")];
        g_xb_1mhz = values[position("g_xb_1mhz")];  g_yb_1mhz = values[position("g_yb_1mhz")];
        g_xa_4mhz = values[position("g_xa_4mhz")];  g_ya_4mhz = values[position("g_ya_4mhz")];
        g_xb_4mhz = values[position("g_xb_4mhz")];  g_yb_4mhz = values[position("g_yb_4mhz")];
        unit_tau_1mhz = values[position("unit_tau_1mhz")];
        unit_tau_4mhz = values[position("unit_tau_4mhz")];
        buf_gain = values[position("buf_gain")];    buf_bw_hz = values[position("buf_bw_hz")];
        buf_vos = values[position("buf_vos")];
        vcm_v = values[position("vcm_v")];          out_cm_v = values[position("out_cm_v")];
        off_p_v = values[position("off_p_v")];      off_n_v = values[position("off_n_v")];
        off_vcm_v = values[position("off_vcm_v")];

        if (gm <= 0 || curve_vmax <= 0 || buf_bw_hz <= 0 || buf_gain <= 0)
            $fatal(1, "lazgmc: %s: gm, curve_vmax, buf_gain and buf_bw_hz must be positive", PARAM_FILE);
        if (c_xa_1mhz <= 0 || c_ya_1mhz <= 0 || c_xb_1mhz <= 0 || c_yb_1mhz <= 0 ||
            c_xa_4mhz <= 0 || c_ya_4mhz <= 0 || c_xb_4mhz <= 0 || c_yb_4mhz <= 0)
            $fatal(1, "lazgmc: %s: every node capacitance must be positive", PARAM_FILE);
        // a step must be short against the fastest node's time constant C / Gm
        c_min = c_xa_4mhz;
        if (c_ya_4mhz < c_min) c_min = c_ya_4mhz;
        if (c_xb_4mhz < c_min) c_min = c_xb_4mhz;
        if (c_yb_4mhz < c_min) c_min = c_yb_4mhz;
        if (DT * gm > 0.1 * c_min)
            $fatal(1, "lazgmc: TSTEP_NS = %g is too long for these nodes", TSTEP_NS);
    endtask

    initial begin
        read_params();
        buf_step = 1.0 - $exp(-2 * PI * buf_bw_hz * DT);
        xa = 0; ya = 0; xb = 0; yb = 0; vb = 0;
        u_last = 0; xa_last = 0; ya_last = 0; xb_last = 0; yb_last = 0;
        vcm = off_vcm_v;
        outp = off_p_v;
        outn = off_n_v;
    end

    // one step: the units are gated by enable, and a disabled filter holds no signal
    always #(TSTEP_NS) begin
        c_xa = range ? c_xa_4mhz : c_xa_1mhz;
        c_ya = range ? c_ya_4mhz : c_ya_1mhz;
        c_xb = range ? c_xb_4mhz : c_xb_1mhz;
        c_yb = range ? c_yb_4mhz : c_yb_1mhz;
        g_xa = range ? g_xa_4mhz : g_xa_1mhz;
        g_ya = range ? g_ya_4mhz : g_ya_1mhz;
        g_xb = range ? g_xb_4mhz : g_xb_1mhz;
        g_yb = range ? g_yb_4mhz : g_yb_1mhz;
        tau = range ? unit_tau_4mhz : unit_tau_1mhz;
        u = inp - inn;
        // each unit's input as it leads by tau
        du = tau * (u - u_last) / DT;
        dxa = tau * (xa - xa_last) / DT;
        dya = tau * (ya - ya_last) / DT;
        dxb = tau * (xb - xb_last) / DT;
        dyb = tau * (yb - yb_last) / DT;
        u_last = u; xa_last = xa; ya_last = ya; xb_last = xb; yb_last = yb;

        // in each biquad g1 drives x from its input, g2 drives y from x, g3 feeds y
        // back to x crossed, and gq damps y crossed
        if (enable === 1'b1) begin
            xa = xa + DT / c_xa * (unit(u + du - vos_a_g1) - unit(ya + dya - vos_a_g3) - 2 * load(xa) - g_xa * xa);
            ya = ya + DT / c_ya * (unit(xa + dxa - vos_a_g2) - unit(ya + dya - vos_a_gq) - 2 * load(ya) - g_ya * ya);
            xb = xb + DT / c_xb * (unit(ya + dya - vos_b_g1) - unit(yb + dyb - vos_b_g3) - 2 * load(xb) - g_xb * xb);
            yb = yb + DT / c_yb * (unit(xb + dxb - vos_b_g2) - unit(yb + dyb - vos_b_gq) - 2 * load(yb) - g_yb * yb);
            vb = vb + buf_step * (buf_gain * (yb - buf_vos) - vb);
            outp = out_cm_v + vb / 2;
            outn = out_cm_v - vb / 2;
            vcm = vcm_v;
        end else begin
            xa = 0; ya = 0; xb = 0; yb = 0; vb = 0;
            outp = off_p_v;
            outn = off_n_v;
            vcm = off_vcm_v;
        end
    end
endmodule
