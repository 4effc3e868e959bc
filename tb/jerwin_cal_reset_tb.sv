`timescale 1ns/1ps

module jerwin_cal_reset_tb;

    localparam real PERIOD = 200_000.0;
    localparam int  WIDTH  = 41;

    logic        clk;
    logic        rst_n;
    logic        hyst_req;
    logic [1:0]  ex_req;
    logic [7:0]  flag;
    logic [31:0] code;
    logic        cal;
    logic        wta_rst;
    logic        thr_low;
    logic        hyst_en;
    logic [1:0]  ex_sel;
    logic        done;
    logic        range_err;
    logic        stall_err;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;
    integer           count;

    jerwin_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .flag      (flag),
        .hyst_req  (hyst_req),
        .ex_req    (ex_req),
        .code      (code),
        .cal       (cal),
        .wta_rst   (wta_rst),
        .thr_low   (thr_low),
        .hyst_en   (hyst_en),
        .ex_sel    (ex_sel),
        .done      (done),
        .range_err (range_err),
        .stall_err (stall_err)
    );

    assign outputs = {code, cal, wta_rst, thr_low, hyst_en, ex_sel, done, range_err, stall_err};

    function automatic string output_name(int index);
        case (index)
            8: return "cal";
            7: return "wta_rst";
            6: return "thr_low";
            5: return "hyst_en";
            4: return "ex_sel[1]";
            3: return "ex_sel[0]";
            2: return "done";
            1: return "range_err";
            0: return "stall_err";
            default: return $sformatf("code[%0d]", index - 9);
        endcase
    endfunction

    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    initial begin
        clk = 1'b1;
        #(PERIOD / 4) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // flag, hyst_req and ex_req stay unknown throughout
    initial begin
        rst_n    = 1'bx;
        flag     = 'x;
        hyst_req = 1'bx;
        ex_req   = 'x;
        unknown  = '0;

        #(PERIOD / 20) rst_n = 1'b0;

        // in reset, both clock phases
        #1 sample();
        repeat (2) begin
            @(negedge clk);
            #1 sample();
            #(PERIOD / 4) sample();
            @(posedge clk);
            #1 sample();
            #(PERIOD / 4) sample();
        end

        rst_n = 1'b1;

        // released, flags still unknown
        #1 sample();
        repeat (3) begin
            @(negedge clk);
            #1 sample();
            #(PERIOD / 4) sample();
            @(posedge clk);
            #1 sample();
            #(PERIOD / 4) sample();
        end

        count = 0;
        for (int i = WIDTH - 1; i >= 0; i--)
            if (unknown[i]) begin
                $display("unknown output %s", output_name(i));
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
