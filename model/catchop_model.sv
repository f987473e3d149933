// ---------------------------------------------------------------------------
// catchop_model.sv   real-number model of the catchop channel
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module catchop_model #(
    parameter string PARAMS      = "model.params",
    parameter real   NOISE_RMS   = -1.0,
    parameter int    SEED        = 1,
    parameter bit    SIGNAL_ONLY = 1'b0
) (
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] code,
    input  real        vin,
    input  real        delay_shift,
    output real        vout,
    output real        vavg,
    output logic       dec
);

    // -----------------------------------------------------------------------
    // parameters fitted from the block runs
    // -----------------------------------------------------------------------
    real gain;           // DDA closed-loop gain
    real k2, k3;         // DDA DC sweep, chopped chain, 1/V and 1/V^2
    real amp_wn;         // DDA closed-loop natural frequency, rad/s
    real amp_zeta;       // DDA closed-loop damping
    real amp_wz;         // DDA closed-loop zero, rad/s
    real amp_tau;        // DDA third pole, s
    real tau_shaper;     // spike-shaping low-pass, s
    real tau_cal;        // source pole at the amplifier input in CAL, s
    real tau_normal;     // source pole with the bridge, s
    real pilot_area;     // pilot kick at AP - AN per rising M edge, V s
    real natural_area;   // modulator's own kick per rising M edge, V s
    real tau_out;        // output low-pass with its load, s
    real tau_avg1;       // averager, first pole, s
    real tau_avg2;       // averager, second pole, s
    real comp_offset;    // comparator offset at the averager output, V
    real comp_noise;     // comparator noise per decision, V rms
    real delay [0:31];   // demodulator delay behind the modulator, s

    // chopping half period
    localparam real HALF = 2.5e-6;

    // -----------------------------------------------------------------------
    // parameter file: one "name value" pair a line, '#' starts a comment
    // -----------------------------------------------------------------------
    // the first ten are the signal path, the rest the calibration
    bit found [0:16];
    bit delay_found [0:31];

    task automatic read_params();
        int    file, status, index;
        string line, name, digits;
        real   value;
        file = $fopen(PARAMS, "r");
        if (file == 0) begin
            $display("model: cannot open %s", PARAMS);
            $fatal(1);
        end
        foreach (found[n]) found[n] = 1'b0;
        foreach (delay_found[n]) delay_found[n] = 1'b0;
        while ($fgets(line, file) > 0) begin
            status = $sscanf(line, "%s %f", name, value);
            if (status == 2 && line.substr(0, 0) != "#") begin
                if       (name == "gain")          begin gain          = value; found[ 0] = 1; end
                else if  (name == "k2")            begin k2            = value; found[ 1] = 1; end
                else if  (name == "k3")            begin k3            = value; found[ 2] = 1; end
                else if  (name == "amp_wn")        begin amp_wn        = value; found[ 3] = 1; end
                else if  (name == "amp_zeta")      begin amp_zeta      = value; found[ 4] = 1; end
                else if  (name == "amp_wz")        begin amp_wz        = value; found[ 5] = 1; end
                else if  (name == "amp_tau")       begin amp_tau       = value; found[ 6] = 1; end
                else if  (name == "tau_shaper")    begin tau_shaper    = value; found[ 7] = 1; end
                else if  (name == "tau_normal")    begin tau_normal    = value; found[ 8] = 1; end
                else if  (name == "tau_out")       begin tau_out       = value; found[ 9] = 1; end
                else if  (name == "tau_cal")       begin tau_cal       = value; found[10] = 1; end
                else if  (name == "pilot_area")    begin pilot_area    = value; found[11] = 1; end
                else if  (name == "natural_area")  begin natural_area  = value; found[12] = 1; end
                else if  (name == "tau_avg1")      begin tau_avg1      = value; found[13] = 1; end
                else if  (name == "tau_avg2")      begin tau_avg2      = value; found[14] = 1; end
                else if  (name == "comp_offset")   begin comp_offset   = value; found[15] = 1; end
                else if  (name == "comp_noise")    begin comp_noise    = value; found[16] = 1; end
                else if (name.len() == 8 && name.substr(0, 5) == "delay_") begin
                    digits = name.substr(6, 7);
                    index  = digits.atoi();
                    if (index >= 0 && index < 32) begin
                        delay[index]       = value;
                        delay_found[index] = 1'b1;
                    end
                end
            end
        end
        $fclose(file);
    endtask

    // -----------------------------------------------------------------------
    // step response of the chain: source pole, DDA, shaper
    // -----------------------------------------------------------------------
    localparam int  STEPS = 12000;
    localparam real DT    = 0.25e-9;

    real s_cal    [0:STEPS];
    real s_normal [0:STEPS];
    real i_cal    [0:STEPS];
    real i_normal [0:STEPS];

    // fourth-order Runge-Kutta of the chain: source pole x, the DDA's two
    // poles q with its zero (r = q + q'/wz) and third pole y, shaper pole z
    task automatic step_response(input bit calibrating);
        real state [0:4];
        real trial [0:4];
        real slope [1:4][0:4];
        real h, tau_source;
        int  n, stage, k;
        tau_source = calibrating ? tau_cal : tau_normal;
        for (k = 0; k <= 4; k++) state[k] = 0.0;
        for (n = 1; n <= STEPS; n++) begin
            for (stage = 1; stage <= 4; stage++) begin
                h = (stage == 1) ? 0.0 : ((stage == 4) ? DT : DT / 2.0);
                for (k = 0; k <= 4; k++)
                    trial[k] = (stage == 1) ? state[k] : state[k] + h * slope[stage - 1][k];
                // trial: x, q, q', y, z
                slope[stage][0] = (1.0 - trial[0]) / tau_source;
                slope[stage][1] = trial[2];
                slope[stage][2] = amp_wn * amp_wn * (trial[0] - trial[1]) - 2.0 * amp_zeta * amp_wn * trial[2];
                slope[stage][3] = (trial[1] + trial[2] / amp_wz - trial[3]) / amp_tau;
                slope[stage][4] = (trial[3] - trial[4]) / tau_shaper;
            end
            for (k = 0; k <= 4; k++)
                state[k] = state[k] + DT / 6.0 * (slope[1][k] + 2.0 * slope[2][k] + 2.0 * slope[3][k] + slope[4][k]);
            if (calibrating) begin
                s_cal[n] = state[4];
                i_cal[n] = i_cal[n - 1] + DT * (s_cal[n - 1] + state[4]) / 2.0;
            end else begin
                s_normal[n] = state[4];
                i_normal[n] = i_normal[n - 1] + DT * (s_normal[n - 1] + state[4]) / 2.0;
            end
        end
    endtask

    // s(t) and its integral, linear between grid points
    function automatic real settled(input bit calibrating, input real t);
        real position, low, high;
        int  n;
        if (t <= 0.0) return 0.0;
        position = t / DT;
        n = $rtoi(position);
        if (n >= STEPS) return calibrating ? s_cal[STEPS] : s_normal[STEPS];
        low  = calibrating ? s_cal[n] : s_normal[n];
        high = calibrating ? s_cal[n + 1] : s_normal[n + 1];
        return low + (position - n) * (high - low);
    endfunction

    // beyond the grid the response has settled to 1
    function automatic real integral(input bit calibrating, input real t);
        real position, low, high;
        int  n;
        if (t <= 0.0) return 0.0;
        position = t / DT;
        n = $rtoi(position);
        if (n >= STEPS)
            return (calibrating ? i_cal[STEPS] : i_normal[STEPS]) + (t - STEPS * DT);
        low  = calibrating ? i_cal[n] : i_normal[n];
        high = calibrating ? i_cal[n + 1] : i_normal[n + 1];
        return low + (position - n) * (high - low);
    endfunction

    // -----------------------------------------------------------------------
    // demodulation at delay d
    // -----------------------------------------------------------------------
    // signal: the demodulator keeps the old sign for d, so over a half period
    // g(d) = [ int_0^d (1 - 2s) + int_d^h (2s - 1) ] / h
    function automatic real signal_gain(input bit calibrating, input real d);
        return (2.0 * d - 4.0 * integral(calibrating, d) + 2.0 * integral(calibrating, HALF) - HALF)
               / HALF;
    endfunction

    // spike of area A: its part before d is demodulated with the old sign
    function automatic real spike_term(input bit calibrating, input real area, input real d);
        return area * (1.0 - 2.0 * settled(calibrating, d)) / HALF;
    endfunction

    // demodulated output averaged over one half period, before the low-pass
    function automatic real demodulated(input bit calibrating, input real x, input real sign,
                                        input real d);
        real odd, even, kick;
        odd  = x + k3 * x * x * x;
        even = k2 * x * x;
        kick = calibrating ? pilot_area + natural_area : natural_area;
        if (calibrating) odd = 0.0;
        if (calibrating) even = 0.0;
        return gain * (signal_gain(calibrating, d) * odd
                       + sign * even * (1.0 - 2.0 * d / HALF)
                       + spike_term(calibrating, kick, d));
    endfunction

    // -----------------------------------------------------------------------
    // figures for benches
    // -----------------------------------------------------------------------
    real null_delay;
    real step_uv;

    function automatic real code_delay(input int c);
        return delay[c] + delay_shift;
    endfunction

    // median of the calibration-mode spike, by bisection on s(d) = 1/2
    task automatic find_null();
        real low, high, middle, step, above, below;
        low  = 0.0;
        high = STEPS * DT;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (settled(1'b1, middle) < 0.5) low = middle;
            else high = middle;
        end
        null_delay = (low + high) / 2.0;
        step  = (delay[31] - delay[0]) / 31.0;
        above = spike_term(1'b1, pilot_area, null_delay - step / 2.0);
        below = spike_term(1'b1, pilot_area, null_delay + step / 2.0);
        step_uv = (above - below) / signal_gain(1'b0, null_delay) * 1e6;
    endtask

    // -----------------------------------------------------------------------
    // start: read, check, tabulate
    // -----------------------------------------------------------------------
    real noise_rms;
    int  noise_seed;

    initial begin
        read_params();
        foreach (found[n])
            if (!found[n] && (n < 10 || !SIGNAL_ONLY)) begin
                $display("model: %s lacks parameter %0d", PARAMS, n);
                $fatal(1);
            end
        foreach (delay_found[n])
            if (!delay_found[n] && !SIGNAL_ONLY) begin
                $display("model: %s lacks delay_%02d", PARAMS, n);
                $fatal(1);
            end
        noise_rms  = (NOISE_RMS < 0.0) ? comp_noise : NOISE_RMS;
        noise_seed = SEED;
        s_cal[0]    = 0.0;
        s_normal[0] = 0.0;
        i_cal[0]    = 0.0;
        i_normal[0] = 0.0;
        step_response(1'b1);
        step_response(1'b0);
        find_null();
        vout = 0.0;
        vavg = 0.0;
        dec  = 1'b0;
    end

    // -----------------------------------------------------------------------
    // chopping: one update of the chain at each clock edge
    // -----------------------------------------------------------------------
    real outer;          // averager, first pole
    real demod_avg;      // demodulated output of the last half period
    real last_edge;
    real noise;

    initial begin
        outer     = 0.0;
        last_edge = -1.0;
    end

    // M follows CLK, and M high connects BP to AP; the half period after a
    // rising edge is the straight one
    always @(clk) begin
        real now, span, sign;
        now  = $realtime * 1e-9;
        span = (last_edge < 0.0) ? HALF : now - last_edge;
        last_edge = now;
        sign = clk ? 1.0 : -1.0;

        // output low-pass and averager, held input over the half period
        vout  = vout + (demod_avg - vout) * (1.0 - $exp(-span / tau_out));
        outer = outer + (vout - outer) * (1.0 - $exp(-span / tau_avg1));
        vavg  = vavg + (outer - vavg) * (1.0 - $exp(-span / tau_avg2));

        // a signal-only parameter set has no pilot and few delays
        if (SIGNAL_ONLY && (cal || !delay_found[code])) begin
            $display("model: the signal-only parameters cannot run CAL or code %0d", code);
            $fatal(1);
        end

        // the half period that starts now
        demod_avg = demodulated(cal, vin, sign, code_delay(code));
    end

    // comparator, once a period on the rising edge
    always @(posedge clk) begin
        noise = $dist_normal(noise_seed, 0, 1000000) * 1e-6 * noise_rms;
        dec <= (vavg - comp_offset + noise) > 0.0;
    end

endmodule
