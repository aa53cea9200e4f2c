// ---------------------------------------------------------------------------
// channel_model.sv  real-number model of the readout channel
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module channel_model #(
    // Capacitors, farad; differential quantities are per side
    parameter real CS               = 0.5e-12,
    parameter real CF               = 0.25e-12,
    parameter real COS              = 90.0e-15,
    parameter real C_FEED           = 0.0,
    parameter real C_CROSS          = 0.0,
    parameter real C_OTA            = 0.2e-12,
    parameter real C_PAR            = 20.0e-15,
    parameter real HOLD_C           = 1.0e-12,

    // OTA and its loop
    parameter real OTA_GAIN         = 1000.0,
    parameter real OTA_OFFSET       = 0.0,
    parameter real CROSSOVER_HZ     = 12.0e6,
    parameter real PHASE_MARGIN_DEG = 75.0,
    parameter real SLEW_V_PER_S     = 40.0e6,

    // Switch charge per opening edge, coulomb, onto each side
    parameter real TOP_Q0           = 0.0,
    parameter real TOP_Q1           = 0.0,
    parameter real HOLD_Q0          = 0.0,
    parameter real HOLD_Q1          = 0.0,
    parameter real HOLD_Q2          = 0.0,

    parameter real TRACK_STEP_NS    = 1.0
) (
    input  logic ota_rst, samp_sig_top, samp_sig, samp_rst_top, samp_rst,
    input  logic amp, hold_track, hold_rst,
    input  real  col,          // column voltage, V
    input  real  vcm,          // common-mode reference, V
    output real  hold_p, hold_n  // held outputs, V
);

    localparam int  MAX_POINTS      = 64;
    localparam int  MAX_LINES       = 1000;
    localparam int  SOLVER_STEPS    = 40;
    localparam int  INTEGRAL_STEPS  = 64;
    localparam int  MAX_TRACK_STEPS = 100000;
    localparam real PI              = 3.14159265358979;
    localparam real NS              = 1.0e-9;

    // -----------------------------------------------------------------------
    // Parameters in force
    // -----------------------------------------------------------------------
    real cs, cf, cos_shift, c_feed, c_cross, c_ota, c_par, hold_c;
    real ota_offset, crossover_hz, phase_margin_deg, slew_v_per_s;
    real top_q0, top_q1, hold_q0, hold_q1, hold_q2;

    // Differential gain of the OTA against its differential output
    int  gain_points;
    real gain_out [MAX_POINTS];
    real gain     [MAX_POINTS];

    // -----------------------------------------------------------------------
    // State of the row
    // -----------------------------------------------------------------------
    real charge_sig, charge_rst;       // top-plate islands at their sampling edges
    real charge_reset;                 // summing nodes, differential, at the end of reset
    real out_reset, out_start, out_final;
    real t_amp;
    logic amplifying = 1'b0;
    real held = 0.0;

    assign hold_p = vcm + held / 2.0;
    assign hold_n = vcm - held / 2.0;

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    function automatic void set_parameter(input string name, input real value);
        int index;
        if (name == "cs")                    cs               = value;
        else if (name == "cf")               cf               = value;
        else if (name == "cos")              cos_shift        = value;
        else if (name == "c_feed")           c_feed           = value;
        else if (name == "c_cross")          c_cross          = value;
        else if (name == "c_ota")            c_ota            = value;
        else if (name == "c_par")            c_par            = value;
        else if (name == "hold_c")           hold_c           = value;
        else if (name == "ota_offset")       ota_offset       = value;
        else if (name == "crossover_hz")     crossover_hz     = value;
        else if (name == "phase_margin_deg") phase_margin_deg = value;
        else if (name == "slew_v_per_s")     slew_v_per_s     = value;
        else if (name == "top_q0")           top_q0           = value;
        else if (name == "top_q1")           top_q1           = value;
        else if (name == "hold_q0")          hold_q0          = value;
        else if (name == "hold_q1")          hold_q1          = value;
        else if (name == "hold_q2")          hold_q2          = value;
        else if (name == "gain_points") begin
            if (value < 2 || value > MAX_POINTS || value != $rtoi(value))
                $fatal(1, "channel_model: gain_points %g is not a count from 2 to %0d", value, MAX_POINTS);
            gain_points = $rtoi(value);
        end
        else if ($sscanf(name, "gain_out_%d", index) == 1 && index >= 0 && index < MAX_POINTS
                 && name == $sformatf("gain_out_%0d", index))
            gain_out[index] = value;
        else if ($sscanf(name, "gain_%d", index) == 1 && index >= 0 && index < MAX_POINTS
                 && name == $sformatf("gain_%0d", index))
            gain[index] = value;
        else
            $fatal(1, "channel_model: unknown parameter %s", name);
    endfunction

    task automatic read_parameters(input string path);
        int    file, count, line_number;
        string line, name, extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_model: cannot open %s", path);
        for (line_number = 1; line_number <= MAX_LINES && !$feof(file); line_number++) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            name  = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name == "")
                continue;
            if (count != 2)
                $fatal(1, "channel_model: %s line %0d is not 'name value': %s", path, line_number, line);
            set_parameter(name, value);
        end
        if (!$feof(file))
            $fatal(1, "channel_model: %s has more than %0d lines", path, MAX_LINES);
        $fclose(file);
    endtask

    task automatic check_table();
        for (int k = 0; k < gain_points; k++) begin
            if (!(gain[k] > 1.0))
                $fatal(1, "channel_model: gain_%0d is missing or not above 1", k);
            if (k > 0 && !(gain_out[k] > gain_out[k - 1]))
                $fatal(1, "channel_model: gain_out_%0d does not rise", k);
        end
    endtask

    initial begin : parameters
        string path;
        cs               = CS;
        cf               = CF;
        cos_shift        = COS;
        c_feed           = C_FEED;
        c_cross          = C_CROSS;
        c_ota            = C_OTA;
        c_par            = C_PAR;
        hold_c           = HOLD_C;
        ota_offset       = OTA_OFFSET;
        crossover_hz     = CROSSOVER_HZ;
        phase_margin_deg = PHASE_MARGIN_DEG;
        slew_v_per_s     = SLEW_V_PER_S;
        top_q0           = TOP_Q0;
        top_q1           = TOP_Q1;
        hold_q0          = HOLD_Q0;
        hold_q1          = HOLD_Q1;
        hold_q2          = HOLD_Q2;
        gain_points      = 2;
        gain_out[0]      = -1.0;
        gain_out[1]      = 1.0;
        gain[0]          = OTA_GAIN;
        gain[1]          = OTA_GAIN;
        for (int k = 2; k < MAX_POINTS; k++) begin
            gain_out[k] = 0.0;
            gain[k]     = 0.0;
        end
        if ($value$plusargs("model_params=%s", path))
            read_parameters(path);
        check_table();
        if (!(feedback() > 0.0) || !(cs > 0.0) || !(hold_c > 0.0) || !(crossover_hz > 0.0)
            || !(slew_v_per_s > 0.0) || !(phase_margin_deg > 0.0))
            $fatal(1, "channel_model: a capacitance, crossover, margin or slew rate is out of range");
    end

    // -----------------------------------------------------------------------
    // OTA
    // -----------------------------------------------------------------------
    function automatic real ota_gain(input real out);
        if (out <= gain_out[0])
            return gain[0];
        for (int k = 1; k < gain_points; k++)
            if (out <= gain_out[k])
                return gain[k - 1] + (gain[k] - gain[k - 1]) * (out - gain_out[k - 1]) / (gain_out[k] - gain_out[k - 1]);
        return gain[gain_points - 1];
    endfunction

    // Differential input that holds the output at out: the offset plus the
    // integral of 1/A from zero to out
    function automatic real ota_input(input real out);
        real step, total;
        step  = out / INTEGRAL_STEPS;
        total = 0.0;
        for (int k = 0; k < INTEGRAL_STEPS; k++)
            total += step * (0.5 / ota_gain(k * step) + 0.5 / ota_gain((k + 1) * step));
        return ota_offset + total;
    endfunction

    // -----------------------------------------------------------------------
    // Charge redistribution
    // -----------------------------------------------------------------------
    // Each summing node with the outputs held; c_ota holds the OTA's own
    // couplings to both outputs
    function automatic real total_capacitance();
        return cs + cf + cos_shift + c_ota + c_par;
    endfunction

    // Charge that the differential output moves onto the summing nodes:
    // CF, and the OTA's coupling from the output of its own side less that
    // from the other side
    function automatic real feedback();
        return cf + c_feed - c_cross;
    endfunction

    function automatic real top_charge(input real column);
        return top_q0 + top_q1 * column;
    endfunction

    // Output that balances the summing nodes' differential charge; the
    // residual is monotonic in the output, so Newton's method converges
    function automatic real settled_output(input real charge, input real reference);
        real out, residual, slope;
        out = charge / feedback();
        for (int k = 0; k < SOLVER_STEPS; k++) begin
            residual = feedback() * out + total_capacitance() * ota_input(out) + cos_shift * reference - charge;
            slope    = feedback() + total_capacitance() / ota_gain(out);
            out     -= residual / slope;
        end
        return out;
    endfunction

    // In reset each input is tied to the opposite output, so the
    // differential input is minus the differential output
    function automatic real reset_output();
        real out, residual, slope;
        out = 0.0;
        for (int k = 0; k < SOLVER_STEPS; k++) begin
            residual = out + ota_input(out);
            slope    = 1.0 + 1.0 / ota_gain(out);
            out     -= residual / slope;
        end
        return out;
    endfunction

    // -----------------------------------------------------------------------
    // Loop response
    // -----------------------------------------------------------------------
    // Unit step response of a two-pole loop with the given crossover and
    // margin. A margin at or above 90 degrees is taken just below it, which
    // leaves a single pole at the crossover.
    function automatic real unit_step(input real seconds);
        real margin, crossover, pole, unity, natural, damping, root, fast, slow;
        if (seconds <= 0.0)
            return 0.0;
        margin    = (phase_margin_deg < 89.9 ? phase_margin_deg : 89.9) * PI / 180.0;
        crossover = 2.0 * PI * crossover_hz;
        pole      = crossover * $tan(margin);
        unity     = crossover * $sqrt(1.0 + (crossover / pole) ** 2);
        natural   = $sqrt(unity * pole);
        damping   = 0.5 * $sqrt(pole / unity);
        if (damping < 0.999) begin
            root = $sqrt(1.0 - damping * damping);
            return 1.0 - $exp(-damping * natural * seconds)
                   * ($cos(natural * root * seconds) + damping / root * $sin(natural * root * seconds));
        end
        if (damping <= 1.001)
            return 1.0 - (1.0 + natural * seconds) * $exp(-natural * seconds);
        root = $sqrt(damping * damping - 1.0);
        slow = -natural * (damping - root);
        fast = -natural * (damping + root);
        return 1.0 - (fast * $exp(slow * seconds) - slow * $exp(fast * seconds)) / (fast - slow);
    endfunction

    // Differential OTA output: slewing at the rate limit while the linear
    // response would ask for more, then linear settling of what is left
    function automatic real ota_output(input real now);
        real seconds, step, size, linear_part, slew_time, sign;
        if (!amplifying)
            return out_reset;
        seconds = (now - t_amp) * NS;
        step    = out_final - out_start;
        size    = step < 0.0 ? -step : step;
        sign    = step < 0.0 ? -1.0 : 1.0;
        linear_part = slew_v_per_s / (2.0 * PI * crossover_hz);
        if (size <= linear_part)
            return out_start + step * unit_step(seconds);
        slew_time = (size - linear_part) / slew_v_per_s;
        if (seconds < slew_time)
            return out_start + sign * slew_v_per_s * seconds;
        return out_final - sign * linear_part * (1.0 - unit_step(seconds - slew_time));
    endfunction

    // -----------------------------------------------------------------------
    // Sampling, reset and amplify
    // -----------------------------------------------------------------------
    // The OTA-side switch opens first, so the charge of each top plate is
    // fixed at the falling edge of its _top phase (bottom-plate sampling).
    always @(negedge samp_sig_top)
        charge_sig = cs * (vcm - col) + top_charge(col);

    always @(negedge samp_rst_top)
        charge_rst = cs * (vcm - col) + top_charge(col);

    always @(posedge ota_rst) begin
        amplifying = 1'b0;
        out_reset  = reset_output();
    end

    // In reset the top plates are apart from the summing nodes, and the
    // plates of COS sit at vcm (plus side) and ground (minus side); they swap
    // in amplify
    always @(negedge ota_rst) begin : reset_charge
        real input_reset;
        out_reset    = reset_output();
        input_reset  = -out_reset;
        charge_reset = (total_capacitance() - cs) * input_reset + feedback() * out_reset - cos_shift * vcm;
    end

    always @(posedge amp) begin
        out_start  = ota_output($realtime);
        out_final  = settled_output(charge_sig - charge_rst + charge_reset, vcm);
        t_amp      = $realtime;
        amplifying = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Sample and hold
    // -----------------------------------------------------------------------
    function automatic real hold_charge(input real level);
        return hold_q0 + hold_q1 * (level - vcm) + hold_q2 * (level - vcm) ** 2;
    endfunction

    // Clear, both held nodes to vcm
    always @(posedge hold_rst)
        held = 0.0;

    always @(posedge hold_track) begin : tracking
        for (int k = 0; k < MAX_TRACK_STEPS && hold_track; k++) begin
            held = ota_output($realtime);
            #(TRACK_STEP_NS);
        end
    end

    always @(negedge hold_track) begin : holding
        real out;
        out  = ota_output($realtime);
        held = out + (hold_charge(vcm + out / 2.0) - hold_charge(vcm - out / 2.0)) / hold_c;
    end

endmodule
