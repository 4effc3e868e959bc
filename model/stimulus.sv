`timescale 1ns/1ps

module stimulus;

    // sensor currents from a table of breakpoints, linear between them
    real in [8];
    real breakpoint_us [$];
    real level_na [$];

    logic        cal     = 1'b0;
    logic        wta_rst = 1'b0;
    logic        thr_low = 1'b0;
    logic        hyst_en;
    logic [31:0] code    = '0;
    logic [7:0]  flag;

    string  params;
    string  table_path;
    string  wave_path;
    real    stop_us;
    real    sample_us;
    integer hysteresis;

    jerwin_model network (
        .in0 (in[0]), .in1 (in[1]), .in2 (in[2]), .in3 (in[3]),
        .in4 (in[4]), .in5 (in[5]), .in6 (in[6]), .in7 (in[7]),
        .cal     (cal),
        .wta_rst (wta_rst),
        .thr_low (thr_low),
        .hyst_en (hyst_en),
        .ex_sel  (2'b00),
        .code    (code),
        .flag    (flag)
    );

    // table rows: TIME_US IN0_NA ... IN7_NA, times rising
    task automatic read_table(string path);
        integer fd;
        integer count;
        integer line_number = 0;
        string  line;
        real    row [9];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "stimulus %s: cannot open", path);
        while ($fgets(line, fd)) begin
            line_number++;
            if (line.len() <= 1 || line[0] == "#")
                continue;
            count = $sscanf(line, "%f %f %f %f %f %f %f %f %f",
                row[0], row[1], row[2], row[3], row[4], row[5], row[6], row[7], row[8]);
            if (count != 9)
                $fatal(1, "stimulus %s line %0d: expected a time and eight currents", path, line_number);
            if (breakpoint_us.size() > 0 && row[0] <= breakpoint_us[breakpoint_us.size() - 1])
                $fatal(1, "stimulus %s line %0d: time does not rise", path, line_number);
            breakpoint_us.push_back(row[0]);
            for (int k = 0; k < 8; k++)
                level_na.push_back(row[k + 1]);
        end
        $fclose(fd);
        if (breakpoint_us.size() < 2)
            $fatal(1, "stimulus %s: at least two rows are needed", path);
    endtask

    function automatic real current_at(int k, real time_us);
        int last = breakpoint_us.size() - 1;
        if (time_us <= breakpoint_us[0])
            return level_na[k];
        for (int i = 1; i <= last; i++)
            if (time_us <= breakpoint_us[i])
                return level_na[8*(i - 1) + k] + (level_na[8*i + k] - level_na[8*(i - 1) + k])
                    * (time_us - breakpoint_us[i - 1]) / (breakpoint_us[i] - breakpoint_us[i - 1]);
        return level_na[8*last + k];
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=PATH[,PATH] given");
        if (!$value$plusargs("stimulus=%s", table_path))
            $fatal(1, "no +stimulus=PATH given");
        if (!$value$plusargs("wave=%s", wave_path))
            $fatal(1, "no +wave=PATH given");
        if (!$value$plusargs("stop_us=%f", stop_us))
            $fatal(1, "no +stop_us=TIME given");
        if (!$value$plusargs("sample_us=%f", sample_us))
            sample_us = 0.05;
        if (!$value$plusargs("hyst_en=%d", hysteresis))
            hysteresis = 1;
        hyst_en = hysteresis != 0;

        read_table(table_path);
        for (int k = 0; k < 8; k++)
            in[k] = current_at(k, 0.0);
        network.load(params);
    end

    // inputs and the record on one grid, the record just before each input update
    initial begin : run
        integer fd;
        real    now_us;
        #1;
        fd = $fopen(wave_path, "w");
        if (fd == 0)
            $fatal(1, "wave %s: cannot open", wave_path);
        $fdisplay(fd, "time flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7");
        for (int step = 0; step * sample_us <= stop_us; step++) begin
            now_us = step * sample_us;
            $fdisplay(fd, "%.9e %0d %0d %0d %0d %0d %0d %0d %0d", now_us * 1e-6,
                flag[0], flag[1], flag[2], flag[3], flag[4], flag[5], flag[6], flag[7]);
            for (int k = 0; k < 8; k++)
                in[k] = current_at(k, now_us);
            #(sample_us * 1000.0);
        end
        $fclose(fd);
        $display("model run ended at %.3f us", stop_us);
        $finish;
    end

endmodule
