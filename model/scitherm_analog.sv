// ============================================================================
// scitherm_analog.sv  real-number model of the analog loop
// ============================================================================

`timescale 1ns / 1ps

module scitherm_analog #(
    parameter int CYCLES = 160
) (
    input  logic clk,
    input  logic rst_int_n,
    input  logic chop_in,
    input  logic test_q,
    output logic bs
);

    // Physical constants
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real KELVIN    = 273.15;

    // Clock generator windows after the clk edges (ns)
    localparam real WINDOW_NS = 10.0;

    // ------------------------------------------------------------------------
    // Parameters from the block simulations
    // ------------------------------------------------------------------------
    real vbe_p_ref;          // VBE of the p group at I, at ref_temp_c (V)
    real vbe_n_ref;          // VBE of the n group at I (V)
    real dvbe_p_ref;         // VBE at 5I less VBE at I, p group (V)
    real dvbe_n_ref;         // same, n group (V)
    real ref_temp_c;         // temperature of the four figures above (C)
    real bandgap_v;          // VG0 of VBE(T)
    real curvature;          // eta of VBE(T)
    real dvbe_tc;            // relative departure of dVBE from PTAT (1/K)
    real bank_ratio;         // bank A over bank B, as the OTA input sees them
    real cint1_units;        // Cint1 over one unit
    real cs2_ratio;          // Cs2 over Cint2
    real cff_ratio;          // Cff1 over Cff2
    real ota_gain_db;        // OTA DC gain
    real ota_offset_v;       // OTA input offset, differential
    real comparator_offset_v;// comparator input offset
    real noise_rms_v;        // input-referred noise of one sample, at int1's input
    real vtp_v;              // test pins
    real vtn_v;

    real temperature_c;      // die temperature of the conversion

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------
    real  x1;                // integrator outputs, differential (V)
    real  x2;
    real  x2_low;            // range of x2 over the conversion
    real  x2_high;
    logic reset;
    logic chop;
    logic chop_master;
    int   noise_seed;

    // Own count of the conversion, for the self-checking benches
    int     strobes;
    longint accumulator1;
    longint accumulator2;
    int     expected_code;
    logic   expected_valid;

    // ------------------------------------------------------------------------
    // Parameter file: one "name value" pair a line
    // ------------------------------------------------------------------------
    localparam int PARAMETERS = 16;

    task automatic load(input string path);
        int    channel;
        string line;
        string name;
        real   value;
        string names [PARAMETERS];
        bit    seen  [PARAMETERS];
        int    index;

        names = '{"vbe_p_ref", "vbe_n_ref", "dvbe_p_ref", "dvbe_n_ref", "ref_temp_c",
                  "bandgap_v", "curvature", "dvbe_tc", "bank_ratio", "cint1_units",
                  "cs2_ratio", "cff_ratio", "ota_gain_db", "ota_offset_v",
                  "comparator_offset_v", "noise_rms_v"};
        foreach (seen[i])
            seen[i] = 1'b0;
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "model: no parameter file %s", path);
        while ($fgets(line, channel) > 0) begin
            if (line.len() < 2 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "model: unreadable line in %s: %s", path, line);
            index = -1;
            foreach (names[i])
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "model: unknown parameter %s in %s", name, path);
            seen[index] = 1'b1;
            case (index)
                0:  vbe_p_ref           = value;
                1:  vbe_n_ref           = value;
                2:  dvbe_p_ref          = value;
                3:  dvbe_n_ref          = value;
                4:  ref_temp_c          = value;
                5:  bandgap_v           = value;
                6:  curvature           = value;
                7:  dvbe_tc             = value;
                8:  bank_ratio          = value;
                9:  cint1_units         = value;
                10: cs2_ratio           = value;
                11: cff_ratio           = value;
                12: ota_gain_db         = value;
                13: ota_offset_v        = value;
                14: comparator_offset_v = value;
                15: noise_rms_v         = value;
            endcase
        end
        $fclose(channel);
        foreach (names[i])
            if (!seen[i])
                $fatal(1, "model: parameter %s missing from %s", names[i], path);
    endtask

    // ------------------------------------------------------------------------
    // Front end
    // ------------------------------------------------------------------------
    function automatic real thermal_voltage(input real kelvin);
        return BOLTZMANN * kelvin / CHARGE;
    endfunction

    // VBE(T) = VG0 - (VG0 - VBE(T0)) T/T0 - eta VT ln(T/T0)
    function automatic real vbe(input real vbe_ref);
        real t, t0;
        t  = temperature_c + KELVIN;
        t0 = ref_temp_c + KELVIN;
        return bandgap_v - (bandgap_v - vbe_ref) * t / t0
               - curvature * thermal_voltage(t) * $ln(t / t0);
    endfunction

    // dVBE(T) = dVBE(T0) T/T0 (1 + tc (T - T0))
    function automatic real dvbe(input real dvbe_ref);
        real t, t0;
        t  = temperature_c + KELVIN;
        t0 = ref_temp_c + KELVIN;
        return dvbe_ref * t / t0 * (1.0 + dvbe_tc * (t - t0));
    endfunction

    // ------------------------------------------------------------------------
    // Charge of one integration, in units of C, differential
    // ------------------------------------------------------------------------
    // With bs low, bank A carries a dVBE of each group and bank B moves from
    // the n group at I to the p group at I. With bs high, bank A carries
    // nothing and bank B moves from vssa to VBE of the n group at I. In test
    // mode vtp stands for VBE at 5I and vtn for VBE at I in both groups.
    function automatic real charge(input logic decision);
        real vbe_p_now, vbe_n_now, dvbe_p_now, dvbe_n_now;
        if (test_q) begin
            vbe_p_now  = vtn_v;
            vbe_n_now  = vtn_v;
            dvbe_p_now = vtp_v - vtn_v;
            dvbe_n_now = vtp_v - vtn_v;
        end else begin
            vbe_p_now  = vbe(vbe_p_ref);
            vbe_n_now  = vbe(vbe_n_ref);
            dvbe_p_now = dvbe(dvbe_p_ref);
            dvbe_n_now = dvbe(dvbe_n_ref);
        end
        if (decision)
            return -2.0 * vbe_n_now;
        return bank_ratio * (dvbe_p_now + dvbe_n_now) + vbe_p_now - vbe_n_now;
    endfunction

    // Finite OTA gain: an integrator keeps 1 / (1 + 1 / (A beta)) of its
    // charge each phase, beta = Cint / (Cint + Cin).
    function automatic real settled(input real cint, input real cin);
        real gain;
        gain = 10.0 ** (ota_gain_db / 20.0);
        return 1.0 / (1.0 + (cint + cin) / (cint * gain));
    endfunction

    // Gaussian draw of the sampling noise, 1e-6 V resolution
    function automatic real noise();
        if (noise_rms_v == 0.0)
            return 0.0;
        return noise_rms_v * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------------
    // Clock generator
    // ------------------------------------------------------------------------
    // The integrator reset sets at once and is released, like chop, in the
    // window after clk rises. chop_in is sent one cycle early: it is held in
    // phi1 and moves in the next window.
    initial begin
        reset       = 1'b1;
        chop        = 1'b0;
        chop_master = 1'b0;
        bs          = 1'b0;
        x1          = 0.0;
        x2          = 0.0;
        strobes     = 0;
        accumulator1 = 0;
        accumulator2 = 0;
        expected_code  = 0;
        expected_valid = 1'b0;
        noise_seed  = 0;
    end

    always @(negedge rst_int_n) begin
        reset = 1'b1;
        bs    = 1'b0;
        x1    = 0.0;
        x2    = 0.0;
    end

    // Rising edge: window, then phi1 (int2 integrates x1, Cff2 samples x2)
    always @(posedge clk) begin
        #(WINDOW_NS);
        chop = chop_master;
        if (!rst_int_n) begin
            reset = 1'b1;
        end else if (reset) begin
            reset          = 1'b0;
            strobes        = 0;
            accumulator1   = 0;
            accumulator2   = 0;
            expected_valid = 1'b0;
            x2_low         = 0.0;
            x2_high        = 0.0;
        end

        if (reset) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            x2 = settled(1.0, cs2_ratio)
                 * (x2 + cs2_ratio * (x1 + (chop ? -ota_offset_v : ota_offset_v)));
            if (x2 < x2_low)
                x2_low = x2;
            if (x2 > x2_high)
                x2_high = x2;
        end
    end

    // Falling edge: strobe on the passive sum, then phi2 (int1 integrates)
    always @(negedge clk) begin
        chop_master = chop_in;
        #(WINDOW_NS);
        if (reset) begin
            bs = 1'b0;
        end else begin
            bs = (x1 * cff_ratio + x2) / (cff_ratio + 1.0) > comparator_offset_v;

            strobes = strobes + 1;
            if (strobes <= CYCLES) begin
                accumulator1 = accumulator1 + bs;
                accumulator2 = accumulator2 + accumulator1;
            end
            if (strobes == CYCLES) begin
                expected_code  = int'(accumulator2);
                expected_valid = 1'b1;
            end

            x1 = settled(cint1_units, bank_ratio + 1.0)
                 * (x1 + (charge(bs)
                          + (chop ? -1.0 : 1.0) * (bank_ratio + 1.0) * ota_offset_v
                          + noise()) / cint1_units);
        end
    end

endmodule
