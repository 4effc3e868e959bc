`timescale 1ns/1ps

module spread_tb;

    real         sensor [8];
    logic        cal     = 1'b0;
    logic        wta_rst = 1'b0;
    logic        thr_low = 1'b0;
    logic        hyst_en = 1'b1;
    logic [1:0]  ex_sel;
    logic [31:0] code    = '0;
    logic [7:0]  flag;

    string  params;
    string  levels;
    integer strength;

    jerwin_model network (
        .in0 (sensor[0]), .in1 (sensor[1]), .in2 (sensor[2]), .in3 (sensor[3]),
        .in4 (sensor[4]), .in5 (sensor[5]), .in6 (sensor[6]), .in7 (sensor[7]),
        .cal     (cal),
        .wta_rst (wta_rst),
        .thr_low (thr_low),
        .hyst_en (hyst_en),
        .ex_sel  (ex_sel),
        .code    (code),
        .flag    (flag)
    );

    // inputs as eight currents in nA, comma-separated
    task automatic read_levels(string text);
        int start = 0;
        int count = 0;
        string part;
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == ",") begin
                if (count > 7)
                    $fatal(1, "levels: more than eight currents");
                part = text.substr(start, i - 1);
                sensor[count] = part.atoreal();
                count++;
                start = i + 1;
            end
        if (count != 8)
            $fatal(1, "levels: %0d currents, eight expected", count);
    endtask

    // the network settles on the inputs, then one spread is read
    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=PATH[,PATH] given");
        if (!$value$plusargs("levels=%s", levels))
            $fatal(1, "no +levels=I0,...,I7 given");
        if (!$value$plusargs("ex_sel=%d", strength))
            $fatal(1, "no +ex_sel=N given");
        ex_sel = 2'(strength);
        read_levels(levels);
        network.load(params);

        #(200_000);
        network.spread();
        $display("lambda = %.17g", network.space_constant());
        $display("fb_na = %.17g", network.fb_na);
        for (int k = 0; k < 8; k++)
            $display("cell %0d mirror %.17g reached %.17g feedback %.17g flag %b", k,
                     network.mirror[k], network.reached_na[k], network.feedback_na[k], flag[k]);
        $finish;
    end

endmodule
