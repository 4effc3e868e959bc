`timescale 1ns/1ps

module jerwin_model (
    input  real         in0,
    input  real         in1,
    input  real         in2,
    input  real         in3,
    input  real         in4,
    input  real         in5,
    input  real         in6,
    input  real         in7,
    input  logic        cal,
    input  logic        wta_rst,
    input  logic        thr_low,
    input  logic        hyst_en,
    input  logic [1:0]  ex_sel,
    input  logic [31:0] code,
    output logic [7:0]  flag
);

    // parameters: currents in nA, times in us unless named otherwise,
    // offsets, weights, sinks and the band in percent of level_na
    real level_na;
    real cal_level;
    real tau_mirror_us;
    real band_pct;
    real tau_share_us;
    real tau_fall_us;
    real takeover_fc;
    real thr_share;
    real thr_low_share;
    real tau_comp_us;
    real fb_na;
    real flag_fall_ns;
    real step_ns;
    real lambda_01;
    real lambda_10;
    real lambda_11;

    real offset [8];
    real weight [32];
    real sink   [8];

    bit  loaded;
    bit  have_scalar [16];
    bit  have_offset [8];
    bit  have_weight [32];
    bit  have_sink   [8];

    // state
    real mirror [8];
    real share  [8];
    real comp   [8];
    real charge [8];
    real target [8];
    real reached_na [8];
    real feedback_na [8];
    bit  settled;

    function automatic real sensor(int k);
        case (k)
            0: return in0;
            1: return in1;
            2: return in2;
            3: return in3;
            4: return in4;
            5: return in5;
            6: return in6;
            default: return in7;
        endcase
    endfunction

    // trim dac, a fixed current out of v_i
    function automatic real dac_na(int k);
        real total = 0.0;
        for (int b = 0; b < 4; b++)
            if (code[4*k + b] === 1'b1)
                total += weight[4*k + b];
        return total / 100.0 * level_na;
    endfunction

    // input mirror target: the pin, or the cell's copy of iref during calibration
    function automatic real mirror_target(int k);
        if (cal === 1'b1)
            return level_na * cal_level * (1.0 + (sink[k] - offset[k]) / 100.0);
        return sensor(k) * (1.0 - offset[k] / 100.0);
    endfunction

    // lateral excitation: space constant of the selected strength
    function automatic real space_constant();
        case (ex_sel)
            2'b01:   return lambda_01;
            2'b10:   return lambda_10;
            2'b11:   return lambda_11;
            default: return 0.0;
        endcase
    endfunction

    // Diffusion line: node 0 and node 9 are the ghosts beyond the ends, and
    // cell k is node k + 1. A cell node has a conductance of 1 down through
    // its output cascode and lambda to each neighbour. A ghost has 2 down,
    // lambda to its end cell alone, and is fed by 1.6 times the input of the
    // second cell from its end.
    localparam int  NODES      = 10;
    localparam real GHOST_FEED = 1.6;
    localparam real GHOST_DOWN = 2.0;

    real feed [NODES];
    real node [NODES];

    function automatic bit is_ghost(int j);
        return j == 0 || j == NODES - 1;
    endfunction

    function automatic real down(int j);
        return is_ghost(j) ? GHOST_DOWN : 1.0;
    endfunction

    function automatic real neighbours(int j);
        return is_ghost(j) ? 1.0 : 2.0;
    endfunction

    // Node voltages from the current balance of every node,
    //   (down(j) + lambda neighbours(j)) u(j) - lambda u(j-1) - lambda u(j+1) = feed(j),
    // by elimination along the line and substitution back. Once u(j-1) is
    // eliminated, u(j) = carry(j) + ratio(j) u(j+1).
    task automatic diffuse(real lambda);
        real ratio [NODES];
        real carry [NODES];
        real pivot;

        for (int j = 0; j < NODES; j++) begin
            pivot = down(j) + lambda * neighbours(j);
            carry[j] = feed[j];
            if (j > 0) begin
                pivot    -= lambda * ratio[j - 1];
                carry[j] += lambda * carry[j - 1];
            end
            ratio[j] = lambda / pivot;
            carry[j] = carry[j] / pivot;
        end

        node[NODES - 1] = carry[NODES - 1];
        for (int j = NODES - 2; j >= 0; j--)
            node[j] = carry[j] + ratio[j] * node[j + 1];
    endtask

    // The current that reaches v_i is the cell node's current down its
    // cascode. The feedback enters the diffusion node, not the mirror gate,
    // so it feeds no ghost.
    task automatic spread();
        real lambda = space_constant();

        // diffusors off: every cell keeps its own currents
        if (lambda == 0.0) begin
            for (int k = 0; k < 8; k++) begin
                reached_na[k] = mirror[k];
                feedback_na[k] = flag[k] === 1'b1 ? fb_na : 0.0;
            end
            return;
        end

        feed[0]         = GHOST_FEED * mirror[1];
        feed[NODES - 1] = GHOST_FEED * mirror[6];
        for (int k = 0; k < 8; k++)
            feed[k + 1] = mirror[k];
        diffuse(lambda);
        for (int k = 0; k < 8; k++)
            reached_na[k] = down(k + 1) * node[k + 1];

        feed[0]         = 0.0;
        feed[NODES - 1] = 0.0;
        for (int k = 0; k < 8; k++)
            feed[k + 1] = flag[k] === 1'b1 ? fb_na : 0.0;
        diffuse(lambda);
        for (int k = 0; k < 8; k++)
            feedback_na[k] = down(k + 1) * node[k + 1];
    endtask

    // net current into v_i, with the feedback of a flagged cell
    function automatic real drive_na(int k);
        real total = reached_na[k] - dac_na(k);
        if (hyst_en === 1'b1)
            total += feedback_na[k];
        return total;
    endfunction

    function automatic real threshold();
        return thr_low === 1'b1 ? thr_low_share : thr_share;
    endfunction

    // Share curve: each cell's part of the tail, a softmax of the drives.
    // Two cells closer than band_pct both hold more than the threshold, so
    // the width follows from the two-flag band at the normal threshold.
    function automatic real width_na(real strongest);
        return band_pct / 100.0 * strongest / (2.0 * $ln(1.0 / thr_share - 1.0));
    endfunction

    // the cell holding at least half the tail, or -1
    function automatic int holder();
        for (int k = 0; k < 8; k++)
            if (share[k] >= 0.5)
                return k;
        return -1;
    endfunction

    // A challenger takes part once its v_i has charged up to the holder's
    // level, on its lead over the holder: takeover_fc is that charge at the
    // lead where the takeover starts, three widths below the holder.
    task automatic share_targets(real step_us, output bit charging);
        real drive [8];
        real strongest = 0.0;
        real width;
        real sum = 0.0;
        real lead;
        int  held;

        spread();
        for (int k = 0; k < 8; k++) begin
            drive[k] = drive_na(k);
            if (drive[k] > strongest)
                strongest = drive[k];
        end
        charging = 1'b0;
        if (strongest <= 0.0) begin
            for (int k = 0; k < 8; k++)
                target[k] = 0.0;
            return;
        end
        width = width_na(strongest);

        held = holder();
        for (int k = 0; k < 8; k++) begin
            if (held < 0 || k == held) begin
                charge[k] = takeover_fc;
            end else if (charge[k] < takeover_fc) begin
                lead = drive[k] - drive[held] + 3.0 * width;
                charge[k] = lead > 0.0 ? charge[k] + lead * step_us : 0.0;
                charging |= lead > 0.0;
            end else if (drive[k] < drive[held] - 3.0 * width && share[k] < thr_low_share) begin
                charge[k] = 0.0;
            end
        end

        for (int k = 0; k < 8; k++) begin
            target[k] = charge[k] >= takeover_fc ? $exp((drive[k] - strongest) / width) : 0.0;
            sum += target[k];
        end
        for (int k = 0; k < 8; k++)
            target[k] = sum > 0.0 ? target[k] / sum : 0.0;
    endtask

    function automatic real larger(real a, real b);
        return a > b ? a : b;
    endfunction

    function automatic real magnitude(real a);
        return a < 0.0 ? -a : a;
    endfunction

    // one step: first-order lags, solved exactly for a target held over the step
    function automatic real lag(real value, real target, real step_us, real tau_us);
        return target + (value - target) * $exp(-step_us / tau_us);
    endfunction

    task automatic advance(real step_us);
        real        previous;
        real        change = 0.0;
        bit         charging = 1'b0;
        logic [7:0] next_flag;

        for (int k = 0; k < 8; k++) begin
            previous  = mirror[k];
            mirror[k] = lag(mirror[k], mirror_target(k), step_us, tau_mirror_us);
            change    = larger(change, magnitude(mirror[k] - previous) / level_na);
        end

        // tail off: the shares hold until the flags fall
        if (wta_rst !== 1'b1) begin
            // a challenger that charges its v_i keeps the network awake
            share_targets(step_us, charging);
            if (charging)
                change = 1.0;
            for (int k = 0; k < 8; k++) begin
                previous = share[k];
                share[k] = lag(share[k], target[k], step_us, target[k] > share[k] ? tau_share_us : tau_fall_us);
                change   = larger(change, magnitude(share[k] - previous));
                previous = comp[k];
                comp[k]  = lag(comp[k], share[k], step_us, tau_comp_us);
                change   = larger(change, magnitude(comp[k] - previous));
            end
        end

        for (int k = 0; k < 8; k++)
            next_flag[k] = comp[k] > threshold();
        if (wta_rst === 1'b1)
            next_flag = flag & next_flag;
        if (next_flag !== flag)
            change = 1.0;
        flag = next_flag;
        settled = change < 1e-7;
    endtask

    initial begin
        flag    = '0;
        settled = 1'b1;
        loaded  = 1'b0;
        for (int k = 0; k < 8; k++) begin
            mirror[k] = 0.0;
            share[k]  = 0.0;
            comp[k]   = 0.0;
            charge[k] = 0.0;
        end
    end

    always @(in0, in1, in2, in3, in4, in5, in6, in7, cal, wta_rst, thr_low, hyst_en, ex_sel, code, loaded)
        if (loaded)
            settled = 1'b0;

    always begin
        wait (loaded && !settled);
        #(step_ns);
        advance(step_ns / 1000.0);
    end

    // The flags fall flag_fall_ns after wta_rst rises, as the network's do,
    // so they never change in the step of the clock edge that samples them.
    always @(posedge wta_rst) begin
        #(flag_fall_ns);
        if (wta_rst === 1'b1) begin
            for (int k = 0; k < 8; k++) begin
                share[k] = 0.0;
                comp[k]  = 0.0;
            end
            flag    = '0;
            settled = 1'b0;
        end
    end

    // parameter files
    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_integer(string text);
        if (text.len() == 0)
            return 0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i]))
                return 0;
        return 1;
    endfunction

    function automatic bit is_real(string text);
        int i = 0;
        int digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return i == text.len();
    endfunction

    // scalar parameters, in file order
    localparam int SCALARS = 16;

    function automatic string scalar_name(int index);
        case (index)
            0: return "level_na";
            1: return "cal_level";
            2: return "tau_mirror_us";
            3: return "band_pct";
            4: return "tau_share_us";
            5: return "thr_share";
            6: return "thr_low_share";
            7: return "tau_comp_us";
            8: return "fb_na";
            9: return "flag_fall_ns";
            10: return "step_ns";
            11: return "takeover_fc";
            12: return "tau_fall_us";
            13: return "lambda_01";
            14: return "lambda_10";
            default: return "lambda_11";
        endcase
    endfunction

    task automatic set_scalar(int index, real value);
        case (index)
            0: level_na      = value;
            1: cal_level     = value;
            2: tau_mirror_us = value;
            3: band_pct      = value;
            4: tau_share_us  = value;
            5: thr_share     = value;
            6: thr_low_share = value;
            7: tau_comp_us   = value;
            8: fb_na         = value;
            9: flag_fall_ns  = value;
            10: step_ns      = value;
            11: takeover_fc  = value;
            12: tau_fall_us  = value;
            13: lambda_01    = value;
            14: lambda_10    = value;
            default: lambda_11 = value;
        endcase
    endtask

    // A value may come again from a later file, never twice from one file.
    task automatic load_params(string path);
        integer fd;
        integer count;
        integer line_number = 0;
        integer cell_number;
        integer bit_number;
        integer index;
        string  line;
        string  keyword;
        string  first;
        string  second;
        string  third;
        string  extra;
        bit     seen_scalar [16];
        bit     seen_offset [8];
        bit     seen_weight [32];
        bit     seen_sink   [8];

        // Icarus keeps automatic arrays from the previous call
        for (int i = 0; i < SCALARS; i++)
            seen_scalar[i] = 0;
        for (int i = 0; i < 32; i++)
            seen_weight[i] = 0;
        for (int k = 0; k < 8; k++) begin
            seen_offset[k] = 0;
            seen_sink[k]   = 0;
        end

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "params %s: cannot open", path);

        while ($fgets(line, fd)) begin
            line_number++;
            keyword = "";
            count = $sscanf(line, "%s %s %s %s %s", keyword, first, second, third, extra);
            if (count <= 0 || keyword[0] == "#")
                continue;

            index = -1;
            for (int i = 0; i < SCALARS; i++)
                if (keyword == scalar_name(i))
                    index = i;

            if (index >= 0) begin
                if (count != 2 || !is_real(first))
                    $fatal(1, "params %s line %0d: expected '%s VALUE'", path, line_number, keyword);
                if (seen_scalar[index])
                    $fatal(1, "params %s line %0d: %s given twice", path, line_number, keyword);
                set_scalar(index, first.atoreal());
                seen_scalar[index] = 1;
                have_scalar[index] = 1;
            end else if (keyword == "offset" || keyword == "sink") begin
                if (count != 3 || !is_integer(first) || !is_real(second))
                    $fatal(1, "params %s line %0d: expected '%s CELL PERCENT'", path, line_number, keyword);
                cell_number = first.atoi();
                if (cell_number > 7)
                    $fatal(1, "params %s line %0d: cell %0d out of range", path, line_number, cell_number);
                if (keyword == "offset") begin
                    if (seen_offset[cell_number])
                        $fatal(1, "params %s line %0d: offset of cell %0d given twice", path, line_number, cell_number);
                    offset[cell_number] = second.atoreal();
                    seen_offset[cell_number] = 1;
                    have_offset[cell_number] = 1;
                end else begin
                    if (seen_sink[cell_number])
                        $fatal(1, "params %s line %0d: sink of cell %0d given twice", path, line_number, cell_number);
                    sink[cell_number] = second.atoreal();
                    seen_sink[cell_number] = 1;
                    have_sink[cell_number] = 1;
                end
            end else if (keyword == "weight") begin
                if (count != 4 || !is_integer(first) || !is_integer(second) || !is_real(third))
                    $fatal(1, "params %s line %0d: expected 'weight CELL BIT PERCENT'", path, line_number);
                cell_number = first.atoi();
                bit_number = second.atoi();
                if (cell_number > 7 || bit_number > 3)
                    $fatal(1, "params %s line %0d: cell %0d bit %0d out of range", path, line_number, cell_number, bit_number);
                if (seen_weight[4*cell_number + bit_number])
                    $fatal(1, "params %s line %0d: weight of cell %0d bit %0d given twice", path, line_number, cell_number, bit_number);
                weight[4*cell_number + bit_number] = third.atoreal();
                seen_weight[4*cell_number + bit_number] = 1;
                have_weight[4*cell_number + bit_number] = 1;
            end else begin
                $fatal(1, "params %s line %0d: unknown line '%s'", path, line_number, keyword);
            end
        end
        $fclose(fd);
    endtask

    task automatic check_params(string path);
        for (int i = 0; i < SCALARS; i++)
            if (!have_scalar[i])
                $fatal(1, "params %s: no %s", path, scalar_name(i));
        for (int k = 0; k < 8; k++) begin
            if (!have_offset[k])
                $fatal(1, "params %s: no offset for cell %0d", path, k);
            if (!have_sink[k])
                $fatal(1, "params %s: no sink for cell %0d", path, k);
            for (int b = 0; b < 4; b++)
                if (!have_weight[4*k + b])
                    $fatal(1, "params %s: no weight for cell %0d bit %0d", path, k, b);
        end
        if (level_na <= 0.0)
            $fatal(1, "params %s: level_na must be positive", path);
        if (cal_level <= 0.0)
            $fatal(1, "params %s: cal_level must be positive", path);
        if (band_pct <= 0.0)
            $fatal(1, "params %s: band_pct must be positive", path);
        if (fb_na < 0.0)
            $fatal(1, "params %s: fb_na must not be negative", path);
        if (tau_mirror_us <= 0.0 || tau_share_us <= 0.0 || tau_fall_us <= 0.0 || tau_comp_us <= 0.0 || step_ns <= 0.0)
            $fatal(1, "params %s: time constants and step must be positive", path);
        if (takeover_fc <= 0.0)
            $fatal(1, "params %s: takeover_fc must be positive", path);
        if (lambda_01 < 0.0 || lambda_10 < 0.0 || lambda_11 < 0.0)
            $fatal(1, "params %s: lambda_01, lambda_10 and lambda_11 must not be negative", path);
        if (thr_share <= 0.0 || thr_share >= 0.5 || thr_low_share <= 0.0 || thr_low_share >= thr_share)
            $fatal(1, "params %s: thresholds must satisfy 0 < thr_low_share < thr_share < 0.5", path);
        if (flag_fall_ns <= step_ns)
            $fatal(1, "params %s: flag_fall_ns must exceed step_ns", path);
    endtask

    // comma-separated files, a later one overriding an earlier one
    task automatic load(string paths);
        int start = 0;
        for (int i = 0; i <= paths.len(); i++)
            if (i == paths.len() || paths[i] == ",") begin
                if (i > start)
                    load_params(paths.substr(start, i - 1));
                start = i + 1;
            end
        check_params(paths);
        loaded = 1'b1;
    endtask

endmodule
