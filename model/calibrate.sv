`timescale 1ns/1ps

module calibrate;

    localparam real PERIOD = 200_000.0;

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
    real         sensor;

    integer clocks;
    integer max_clocks;
    string  params;

    jerwin_cal controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .flag      (flag),
        .hyst_req  (hyst_req),
        .ex_req    (2'b00),
        .code      (code),
        .cal       (cal),
        .wta_rst   (wta_rst),
        .thr_low   (thr_low),
        .hyst_en   (hyst_en),
        .ex_sel    (),
        .done      (done),
        .range_err (range_err),
        .stall_err (stall_err)
    );

    jerwin_model network (
        .in0 (sensor), .in1 (sensor), .in2 (sensor), .in3 (sensor),
        .in4 (sensor), .in5 (sensor), .in6 (sensor), .in7 (sensor),
        .cal     (cal),
        .wta_rst (wta_rst),
        .thr_low (thr_low),
        .hyst_en (hyst_en),
        .ex_sel  (2'b00),
        .code    (code),
        .flag    (flag)
    );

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
        if (rst_n === 1'b1 && controller.flag_q !== flag_before)
            $fatal(1, "timing: flag_q %b at %0t, flags before the edge %b", controller.flag_q, $realtime, flag_before);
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
            level = network.offset[k];
            for (int b = 0; b < 4; b++)
                if (code[4*k + b])
                    level += network.weight[4*k + b];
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
            $fatal(1, "no +params=PATH[,PATH] given");
        if (!$value$plusargs("max_clocks=%d", max_clocks))
            max_clocks = 400;
        network.load(params);
        sensor = network.level_na;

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
