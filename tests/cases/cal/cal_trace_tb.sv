`timescale 1ns/1ps

module cal_trace_tb;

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

    logic        wta_high;
    logic        wta_low;
    logic [7:0]  step_flag;
    logic        step_hyst;
    integer      fd;
    integer      count;
    integer      edges;
    string       path;
    string       line;
    string       extra;

    jerwin_cal dut (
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

    initial begin
        clk = 1'b1;
        #(PERIOD / 4) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // network reset in the middle of each half period
    always @(posedge clk) #(PERIOD / 4) wta_high = wta_rst;
    always @(negedge clk) #(PERIOD / 4) wta_low = wta_rst;

    initial begin
        rst_n    = 1'b0;
        flag     = '0;
        hyst_req = 1'b0;

        if (!$value$plusargs("steps=%s", path))
            $fatal(1, "no +steps=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "steps %s: cannot open", path);

        #(PERIOD / 2);
        $display("reset code=%h cal=%b done=%b range_err=%b stall_err=%b thr_low=%b hyst_en=%b wta_rst=%b",
                 code, cal, done, range_err, stall_err, thr_low, hyst_en, wta_rst);
        #(PERIOD / 2) rst_n = 1'b1;

        // one step per clock: flags of the decision window, then hyst_req
        edges = 0;
        while ($fgets(line, fd)) begin
            count = $sscanf(line, "%h %b %s", step_flag, step_hyst, extra);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "steps %s: step %0d is not 'FLAGS HYST'", path, edges + 1);
            flag     = step_flag;
            hyst_req = step_hyst;
            @(posedge clk);
            #1;
            edges++;
            $display("edge %0d code=%h cal=%b done=%b range_err=%b stall_err=%b thr_low=%b hyst_en=%b wta_high=%b wta_low=%b",
                     edges, code, cal, done, range_err, stall_err, thr_low, hyst_en, wta_high, wta_low);
        end
        $fclose(fd);
        $finish;
    end

endmodule
