`timescale 1ns / 1fs

// Real-number model of the analog core: the FLL around the R-R-C converter, the
// sampled VCO and the divide-by-16 clock. Once a divider cycle the converter's
// charge balance gives the mean current that the switched capacitor draws from
// V_F against what R1 feeds it, the integrator moves vc by the difference over
// C_INT, and the VCO takes the new vc for the next cycle, as its sample-and-hold
// does. Parameters are read from a file of "name value" lines at time zero.

module namtick_model (
    input  real        vdda,
    input  logic [6:0] code,
    output logic       clk_out,
    output logic       ready
);

    // converter
    real r1, r2;               // Ohm, at the run's temperature
    real tap_x;                // V_REF / vdda at the trim tap
    real offset;               // OTA input offset, V_F - V_REF at balance
    real cr_fixed, ch_fixed;   // C_R and C_H at code 0, F
    real cr_bit[7], ch_bit[7]; // each bit's added capacitance, F
    real sag0, sag_slope;      // V_F sag during phi1, at C_R(0) and per C_R(0) beyond it

    // loop
    real c_int;                // F
    int  vco_points;           // points of the VCO's tuning curve, at most 5
    real vco_vc[5], vco_f[5];  // V and Hz, vc rising
    real vc_preset;            // vc held there until release
    real f_min, f_max;         // the ring's own limits, Hz

    // power-up
    real ready_level;          // vdda at which the bias raises ready, V
    real ready_delay;          // ns from that level to ready
    real release_delay;        // ns from ready to the release of the presets

    localparam int PHI1_CYCLES = 7;
    localparam int DIVIDE = 16;

    real vc, frequency;
    real divider_start;
    logic powered, released;
    int cycles;

    // Parameter file, "name value" a line, # for comments
    function automatic real lookup(input string wanted);
        string file, line, name;
        real number;
        int fd;
        if (!$value$plusargs("model_params=%s", file))
            $fatal(1, "namtick_model: no +model_params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "namtick_model: cannot open %s", file);
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %g", name, number) == 2 && name == wanted) begin
                $fclose(fd);
                return number;
            end
        end
        $fclose(fd);
        $fatal(1, "namtick_model: %s has no %s", file, wanted);
        return 0.0;
    endfunction

    initial begin
        r1 = lookup("r1");
        r2 = lookup("r2");
        tap_x = lookup("tap_x");
        offset = lookup("offset");
        cr_fixed = lookup("cr_fixed");
        ch_fixed = lookup("ch_fixed");
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            cr_bit[bit_index] = lookup($sformatf("cr_bit%0d", bit_index));
            ch_bit[bit_index] = lookup($sformatf("ch_bit%0d", bit_index));
        end
        sag0 = lookup("sag0");
        sag_slope = lookup("sag_slope");
        c_int = lookup("c_int");
        vco_points = int'(lookup("vco_points"));
        if (vco_points < 2 || vco_points > 5)
            $fatal(1, "namtick_model: %0d VCO points", vco_points);
        for (int point = 0; point < vco_points; point++) begin
            vco_vc[point] = lookup($sformatf("vco_vc%0d", point + 1));
            vco_f[point] = lookup($sformatf("vco_f%0d", point + 1));
        end
        vc_preset = lookup("vc_preset");
        f_min = lookup("f_min");
        f_max = lookup("f_max");
        ready_level = lookup("ready_level");
        ready_delay = lookup("ready_delay_ns");
        release_delay = lookup("release_delay_ns");
    end

    // Capacitor arrays at a code
    function automatic real switched_array(input logic [6:0] c);
        real total = cr_fixed;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (c[bit_index])
                total += cr_bit[bit_index];
        return total;
    endfunction

    function automatic real hold_array(input logic [6:0] c);
        real total = ch_fixed;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (c[bit_index])
                total += ch_bit[bit_index];
        return total;
    endfunction

    // Converter charge balance
    // V_A is charged from V_F through R2: by C_H and C_R together for the 7 cycles of
    // phi1, which starts by sharing C_H's charge with the empty C_R, and by C_H alone for
    // the other 9. The periodic V_A at the end of phi1 sets the charge that C_R carries
    // away each divider cycle. The OTA holds only the mean of V_F, which sags while C_R
    // takes its share, more so the larger C_R.
    function automatic real switched_charge(input real f, input real supply, input logic [6:0] c);
        real c_r, c_h, v_f, v_phi1, share, decay1, decay2, v_end;
        real period;
        c_r = switched_array(c);
        c_h = hold_array(c);
        v_f = tap_x * supply + offset;
        v_phi1 = v_f * (1.0 - sag0 - sag_slope * (c_r / cr_fixed - 1.0));
        period = 1.0 / f;
        share = c_h / (c_h + c_r);
        decay1 = $exp(-PHI1_CYCLES * period / (r2 * (c_h + c_r)));
        decay2 = $exp(-(DIVIDE - PHI1_CYCLES) * period / (r2 * c_h));
        v_end = (v_phi1 * (1.0 - decay1) + share * decay1 * v_f * (1.0 - decay2))
              / (1.0 - share * decay1 * decay2);
        return c_r * v_end;
    endfunction

    function automatic real resistor_charge(input real f, input real supply);
        real v_f;
        v_f = tap_x * supply + offset;
        return (supply - v_f) / r1 * DIVIDE / f;
    endfunction

    // VCO, frequency falling as vc rises, straight between the points and beyond them
    function automatic real vco(input real control);
        real f;
        int segment;
        segment = 0;
        while (segment < vco_points - 2 && control >= vco_vc[segment + 1])
            segment++;
        f = vco_f[segment] + (control - vco_vc[segment]) * (vco_f[segment + 1] - vco_f[segment])
                             / (vco_vc[segment + 1] - vco_vc[segment]);
        if (f < f_min) f = f_min;
        if (f > f_max) f = f_max;
        return f;
    endfunction

    // Supply and ready
    initial begin
        ready = 1'b0;
        powered = 1'b0;
        released = 1'b0;
    end

    always @(vdda) begin
        if (vdda < ready_level) begin
            ready <= 1'b0;
            powered <= 1'b0;
            released <= 1'b0;
        end else if (!powered) begin
            powered <= 1'b1;
        end
    end

    // Each power-up starts its own sequence, which a later one overrides, so that a dip
    // inside the first microseconds does not leave ready low.
    real power_up_time;

    task automatic power_up_sequence(input real started);
        #(ready_delay);
        if (powered && power_up_time == started) ready <= 1'b1;
        #(release_delay);
        if (powered && power_up_time == started) released <= 1'b1;
    endtask

    always @(posedge powered) begin
        power_up_time = $realtime;
        fork
            power_up_sequence(power_up_time);
        join_none
    end

    // Loop, one divider cycle an iteration
    initial begin
        clk_out = 1'b0;
        cycles = 0;
        forever begin
            if (!powered) begin
                clk_out = 1'b0;
                wait (powered);
                vc = vc_preset;
            end
            frequency = vco(vc);
            divider_start = $realtime;
            for (int edge_index = 0; edge_index < DIVIDE && powered; edge_index++) begin
                #(0.5e9 / frequency) clk_out = 1'b1;
                #(0.5e9 / frequency) clk_out = 1'b0;
            end
            if (!powered)
                continue;
            cycles++;
            if (released)
                vc = vc + (switched_charge(frequency, vdda, code)
                           - resistor_charge(frequency, vdda)) / c_int;
            else
                vc = vc_preset;
            if (vc < 0.0) vc = 0.0;
            if (vc > vdda) vc = vdda;
        end
    end

endmodule
