// nookgain real-number model
`timescale 1ns / 1ps

module pga_model (
    input  real        inp,
    input  real        inn,
    input  real        vcm,
    output real        outp,
    output real        outn,
    input  logic       clk,
    input  logic       pd,
    input  logic [1:0] g,
    input  logic [4:0] code,
    input  logic       search,
    input  logic       trim_mode,
    input  logic       out_reset,
    output logic       decision
);

    // Parameters: the model bench's figures at tt on 1c61ff9, until a
    // parameter file is read
    real gain_error   = -2.738e-3;  // G (1 + gain_error) at gains 1, 2 and 4
    real tau_ns       = 13.65;      // closed-loop time constant in p2, gains 1, 2 and 4
    real slew_v_ns    = 0.0397;     // differential output slew limit
    real noise_gain   = 5.820;      // output offset over OTA input offset, gains 1, 2 and 4
    real offset       = -0.391e-3;  // OTA input offset at code 10000, search off
    real lsb          = -0.787e-3;  // OTA input offset per code step
    real search_step  = 0.392e-3;   // OTA input offset of the search cell
    real output_cm    = -9.5e-3;    // output common mode off vcm
    real ready_ns     = 136.0;      // from pd falling to a biased OTA
    real p2_delay_ns  = 5.0;        // from clk rising to p2 (S1 opens, non-overlap)
    real trim_rate    = 0.0;        // open-loop V/ns of output per V at the OTA input
    real swing        = 1.2;        // largest differential output

    localparam real STEP_NS = 0.1;

    // Read the parameter file named by +pga_params
    string path;
    logic [8*24-1:0] name;
    real   value;
    integer file, fields;
    initial begin
        if ($value$plusargs("pga_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "pga_model: cannot open %s", path);
            while (!$feof(file)) begin
                fields = $fscanf(file, "%s = %f\n", name, value);
                if (fields != 2) $fatal(1, "pga_model: unreadable line in %s", path);
                case (name)
                    "gain_error":  gain_error  = value;
                    "tau_ns":      tau_ns      = value;
                    "slew_v_ns":   slew_v_ns   = value;
                    "noise_gain":  noise_gain  = value;
                    "offset":      offset      = value;
                    "lsb":         lsb         = value;
                    "search_step": search_step = value;
                    "output_cm":   output_cm   = value;
                    "ready_ns":    ready_ns    = value;
                    "p2_delay_ns": p2_delay_ns = value;
                    "trim_rate":   trim_rate   = value;
                    default: $fatal(1, "pga_model: unknown parameter %s in %s", name, path);
                endcase
            end
            $fclose(file);
        end
        // Open loop, the OTA's unity-gain frequency is the noise gain over tau
        if (trim_rate == 0.0) trim_rate = noise_gain / tau_ns;
    end

    task set_offset(input real volts);
        offset = volts;
    endtask

    // OTA input offset with a given trim code
    function real offset_at(input logic [4:0] trial, input logic search_on);
        return offset + lsb * ($itor(trial) - 16.0) + search_step * (search_on ? 1.0 : 0.0);
    endfunction

    function real gain_of(input logic [1:0] select);
        case (select)
            2'b00:   return 1.0;
            2'b01:   return 2.0;
            2'b10:   return 4.0;
            default: return 8.0;
        endcase
    endfunction

    // Inverse feedback factor: noise_gain = (5 Cu + Cp) / Cu at gains 1, 2 and
    // 4, and group D adds 4 Cu at gain 8. The gain error, 1 / (A beta), and
    // the closed-loop time constant scale with it; the slew does not.
    function real noise_gain_of(input logic [1:0] select);
        return select == 2'b11 ? noise_gain + 4.0 : noise_gain;
    endfunction

    function real beta_scale(input logic [1:0] select);
        return noise_gain_of(select) / noise_gain;
    endfunction

    function real limit(input real x, input real bound);
        return x > bound ? bound : (x < -bound ? -bound : x);
    endfunction

    // Wake-up after power-down
    real  pd_fall_ns = 0.0;
    logic biased = 1'b0;
    always @(negedge pd) pd_fall_ns = $realtime;

    // Gain register: loads at the start of p1 from the gated clock, and
    // follows g while pd or trim_mode is high (polled in the output loop)
    logic [1:0] select = 2'b00;
    always @(negedge clk) if (!pd && !trim_mode) select = g;

    // Sample the input as S1 opens, then close the loop after the non-overlap
    real  reference = 0.0;
    logic p2 = 1'b0;
    always @(posedge clk) begin
        reference = inp - inn;
        #(p2_delay_ns) p2 = clk && !trim_mode && !pd;
    end
    always @(negedge clk) p2 = 1'b0;

    // Output difference, one step at a time
    real difference = 0.0;
    real target, change;
    always #(STEP_NS) begin
        if (pd || trim_mode) select = g;
        biased = !pd && ($realtime - pd_fall_ns >= ready_ns);
        if (pd || (trim_mode ? out_reset : !p2)) begin
            difference = 0.0;
        end else if (trim_mode) begin
            // Loop open, both inputs on vcm: the offset integrates
            change = trim_rate * offset_at(code, search) * STEP_NS;
            if (biased) difference = difference + limit(change, slew_v_ns * STEP_NS);
        end else if (biased) begin
            target = gain_of(select) * (1.0 + gain_error * beta_scale(select)) * ((inp - inn) - reference)
                   + noise_gain_of(select) * offset_at(code, search);
            change = (target - difference) * (1.0 - $exp(-STEP_NS / (tau_ns * beta_scale(select))));
            difference = difference + limit(change, slew_v_ns * STEP_NS);
        end
        difference = limit(difference, swing);
        outp = vcm + output_cm + difference / 2.0;
        outn = vcm + output_cm - difference / 2.0;
    end

    // Comparator, strobed at the falling edge of clk in trim mode
    initial decision = 1'b0;
    always @(negedge clk) if (trim_mode) decision = (difference > 0.0);

endmodule
