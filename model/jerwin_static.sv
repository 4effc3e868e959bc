`timescale 1ns/1ps

module jerwin_static;

    localparam real PERIOD = 200_000.0;

    // cell parameters, percent of 20 nA
    real offset [8];
    real weight [32];
    real sink   [8];
    real band;
    real cal_level;
    real flag_fall_ns;

    bit have_offset [8];
    bit have_weight [32];
    bit have_sink   [8];
    bit have_band;
    bit have_cal_level;
    bit have_flag_fall;
    bit loaded;

    logic        clk;
    logic        rst_n;
    logic        hyst_req;
    logic [7:0]  flag;
    logic [31:0] code;
    logic        cal;
    logic        wta_rst;
    logic        thr_low;
    logic        hyst_en;
    logic        done;
    logic        range_err;
    logic        stall_err;

    integer clocks;
    integer max_clocks;
    string  params;

    jerwin_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .flag      (flag),
        .hyst_req  (hyst_req),
        .code      (code),
        .cal       (cal),
        .wta_rst   (wta_rst),
        .thr_low   (thr_low),
        .hyst_en   (hyst_en),
        .done      (done),
        .range_err (range_err),
        .stall_err (stall_err)
    );

    // number tokens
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
        int  i = 0;
        int  digits = 0;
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

    // parameter file
    task automatic load_params(string path);
        integer fd;
        integer count;
        integer line_number = 0;
        integer cell_number;
        integer bit_number;
        string  line;
        string  keyword;
        string  first;
        string  second;
        string  third;
        string  extra;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "params %s: cannot open", path);

        band = 0.3;
        while ($fgets(line, fd)) begin
            line_number++;
            keyword = "";
            count = $sscanf(line, "%s %s %s %s %s", keyword, first, second, third, extra);
            if (count <= 0 || keyword[0] == "#")
                continue;

            if (keyword == "offset" || keyword == "sink") begin
                if (count != 3 || !is_integer(first) || !is_real(second))
                    $fatal(1, "params %s line %0d: expected '%s CELL PERCENT'", path, line_number, keyword);
                cell_number = first.atoi();
                if (cell_number > 7)
                    $fatal(1, "params %s line %0d: cell %0d out of range", path, line_number, cell_number);
                if (keyword == "offset") begin
                    if (have_offset[cell_number])
                        $fatal(1, "params %s line %0d: offset of cell %0d given twice", path, line_number, cell_number);
                    offset[cell_number] = second.atoreal();
                    have_offset[cell_number] = 1;
                end else begin
                    if (have_sink[cell_number])
                        $fatal(1, "params %s line %0d: sink of cell %0d given twice", path, line_number, cell_number);
                    sink[cell_number] = second.atoreal();
                    have_sink[cell_number] = 1;
                end
            end else if (keyword == "weight") begin
                if (count != 4 || !is_integer(first) || !is_integer(second) || !is_real(third))
                    $fatal(1, "params %s line %0d: expected 'weight CELL BIT PERCENT'", path, line_number);
                cell_number = first.atoi();
                bit_number = second.atoi();
                if (cell_number > 7 || bit_number > 3)
                    $fatal(1, "params %s line %0d: cell %0d bit %0d out of range", path, line_number, cell_number, bit_number);
                if (have_weight[4*cell_number + bit_number])
                    $fatal(1, "params %s line %0d: weight of cell %0d bit %0d given twice", path, line_number, cell_number, bit_number);
                weight[4*cell_number + bit_number] = third.atoreal();
                have_weight[4*cell_number + bit_number] = 1;
            end else if (keyword == "band") begin
                if (count != 2 || !is_real(first) || first[0] == "-")
                    $fatal(1, "params %s line %0d: expected 'band PERCENT' with PERCENT >= 0", path, line_number);
                if (have_band)
                    $fatal(1, "params %s line %0d: band given twice", path, line_number);
                band = first.atoreal();
                have_band = 1;
            end else if (keyword == "cal_level") begin
                if (count != 2 || !is_real(first) || first.atoreal() <= 0.0)
                    $fatal(1, "params %s line %0d: expected 'cal_level RATIO' with RATIO > 0", path, line_number);
                if (have_cal_level)
                    $fatal(1, "params %s line %0d: cal_level given twice", path, line_number);
                cal_level = first.atoreal();
                have_cal_level = 1;
            end else if (keyword == "flag_fall_ns") begin
                if (count != 2 || !is_real(first) || first.atoreal() <= 0.0 || first.atoreal() >= PERIOD / 2)
                    $fatal(1, "params %s line %0d: expected 'flag_fall_ns DELAY' with 0 < DELAY < %0.0f", path, line_number, PERIOD / 2);
                if (have_flag_fall)
                    $fatal(1, "params %s line %0d: flag_fall_ns given twice", path, line_number);
                flag_fall_ns = first.atoreal();
                have_flag_fall = 1;
            end else begin
                $fatal(1, "params %s line %0d: unknown line '%s'", path, line_number, keyword);
            end
        end
        $fclose(fd);

        // completeness
        for (int k = 0; k < 8; k++) begin
            if (!have_offset[k])
                $fatal(1, "params %s: no offset for cell %0d", path, k);
            if (!have_sink[k])
                $fatal(1, "params %s: no sink for cell %0d", path, k);
            for (int b = 0; b < 4; b++)
                if (!have_weight[4*k + b])
                    $fatal(1, "params %s: no weight for cell %0d bit %0d", path, k, b);
        end
        if (!have_cal_level)
            $fatal(1, "params %s: no cal_level", path);
        if (!have_flag_fall)
            $fatal(1, "params %s: no flag_fall_ns", path);
    endtask

    // static network
    function automatic real trim_weight(int k);
        real total = 0.0;
        for (int b = 0; b < 4; b++)
            if (code[4*k + b] === 1'b1)
                total += weight[4*k + b];
        return total;
    endfunction

    // The dac removes a fixed current, so at the calibration level its
    // weights, in percent of that level, are larger by 1 / cal_level.
    function automatic real strength(int k);
        if (cal === 1'b1)
            return -offset[k] - trim_weight(k) / cal_level + sink[k];
        return -offset[k] - trim_weight(k);
    endfunction

    // a small margin keeps decimal inputs that sit exactly on the band edge inside it
    function automatic logic [7:0] decide();
        real        level [8];
        real        strongest;
        logic [7:0] candidate = '0;
        int         count = 0;

        if (!loaded || wta_rst !== 1'b0)
            return '0;

        for (int k = 0; k < 8; k++)
            level[k] = strength(k);
        strongest = level[0];
        for (int k = 1; k < 8; k++)
            if (level[k] > strongest)
                strongest = level[k];
        for (int k = 0; k < 8; k++)
            if (strongest - level[k] <= band + 1e-9) begin
                candidate[k] = 1'b1;
                count++;
            end

        // three or more candidates share the tail below the comparator threshold
        if (count >= 3 && thr_low !== 1'b1)
            return '0;
        return candidate;
    endfunction

    // Flags fall flag_fall_ns after wta_rst rises, as the network's do, so
    // they never change in the step of the falling clock edge that samples them.
    always @(code, cal, wta_rst, thr_low, loaded)
        if (wta_rst !== 1'b1)
            flag = decide();

    always @(posedge wta_rst) begin
        #(flag_fall_ns);
        if (wta_rst === 1'b1)
            flag = '0;
    end

    // sampling check
    realtime flag_change = -1.0;
    realtime clock_fall  = -2.0;
    logic [7:0] flag_before;

    always @(flag) begin
        flag_change = $realtime;
        if (flag_change == clock_fall)
            $fatal(1, "timing: flags changed in the step of the falling clock edge at %0t", $realtime);
    end

    always @(negedge clk) begin
        clock_fall = $realtime;
        if (clock_fall == flag_change)
            $fatal(1, "timing: flags changed in the step of the falling clock edge at %0t", $realtime);
        flag_before = flag;
        #1;
        if (rst_n === 1'b1 && dut.flag_q !== flag_before)
            $fatal(1, "timing: flag_q %b at %0t, flags before the edge %b", dut.flag_q, $realtime, flag_before);
    end

    // reset is released in the middle of a decision window, away from both edges
    initial begin
        clk = 1'b1;
        #(PERIOD / 4) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // normal-mode spread, sink errors excluded
    function automatic real residual_pp();
        real level;
        real highest;
        real lowest;
        for (int k = 0; k < 8; k++) begin
            level = offset[k] + trim_weight(k);
            if (k == 0 || level > highest)
                highest = level;
            if (k == 0 || level < lowest)
                lowest = level;
        end
        return highest - lowest;
    endfunction

    initial begin
        rst_n    = 1'b0;
        hyst_req = 1'b1;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=PATH given");
        if (!$value$plusargs("max_clocks=%d", max_clocks))
            max_clocks = 400;
        load_params(params);
        loaded = 1;

        #(PERIOD) rst_n = 1'b1;

        clocks = 0;
        while (1) begin
            @(posedge clk);
            #1;
            clocks++;
            if (done || range_err || stall_err)
                break;
            if (clocks >= max_clocks)
                $fatal(1, "model stall: calibration still running after %0d clocks", clocks);
        end

        $display("cal_clocks = %0d", clocks);
        $display("done = %0d", done);
        $display("range_err = %0d", range_err);
        $display("stall_err = %0d", stall_err);
        for (int k = 0; k < 8; k++)
            $display("code %0d = %0d", k, code[4*k +: 4]);
        $display("residual_pp_pct = %.4f", residual_pp());
        $finish;
    end

endmodule
