module jerwin_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  flag,
    input  logic        hyst_req,
    input  logic [1:0]  ex_req,
    output logic [31:0] code,
    output logic        cal,
    output logic        wta_rst,
    output logic        thr_low,
    output logic        hyst_en,
    output logic [1:0]  ex_sel,
    output logic        done,
    output logic        range_err,
    output logic        stall_err
);

    logic [7:0][3:0] trim;
    logic [7:0][2:0] history;
    logic [3:0]      raises;
    logic [1:0]      misses;
    logic [7:0]      flag_q;
    logic            sampled;
    logic            normal;

    logic [2:0]      winner;
    logic [7:0][2:0] next_history;
    logic [7:0]      seen;
    logic            distinct;

    assign code = trim;

    // timing exception: the clock gates the network reset directly, so the
    // network is held in reset while clk is low and decides while it is high
    assign wta_rst = cal & ~clk;

    // no hysteresis or lateral excitation until one clock after cal falls,
    // so the last calibration winner is not locked in
    assign hyst_en = hyst_req & normal;
    assign ex_sel  = ex_req & {2{normal}};

    // end of decision window. sampled holds off the controller until the
    // first falling edge after reset, because flag_q is not a decision before it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flag_q  <= '0;
            sampled <= 1'b0;
        end else begin
            flag_q  <= flag;
            sampled <= 1'b1;
        end
    end

    // lowest flagged index wins
    always_comb begin
        casez (flag_q)
            8'b???????1: winner = 3'd0;
            8'b??????10: winner = 3'd1;
            8'b?????100: winner = 3'd2;
            8'b????1000: winner = 3'd3;
            8'b???10000: winner = 3'd4;
            8'b??100000: winner = 3'd5;
            8'b?1000000: winner = 3'd6;
            default:     winner = 3'd7;
        endcase
    end

    // last eight winners
    assign next_history = {history[6:0], winner};

    for (genvar i = 0; i < 8; i++) begin : g_seen
        assign seen[i] = (next_history[0] == i) | (next_history[1] == i)
                     | (next_history[2] == i) | (next_history[3] == i)
                     | (next_history[4] == i) | (next_history[5] == i)
                     | (next_history[6] == i) | (next_history[7] == i);
    end

    assign distinct = (raises >= 4'd7) && (&seen);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= '0;
            history   <= '0;
            raises    <= '0;
            misses    <= '0;
            cal       <= 1'b1;
            done      <= 1'b0;
            range_err <= 1'b0;
            stall_err <= 1'b0;
            thr_low   <= 1'b0;
            normal    <= 1'b0;
        end else begin
            normal <= ~cal;

            // no flag
            // The lowered threshold goes with the stall, because in normal
            // operation it raises two flags for inputs a few percent apart.
            if (cal && sampled && flag_q == '0) begin
                misses <= misses + 2'd1;
                if (misses == 2'd3) begin
                    stall_err <= 1'b1;
                    cal       <= 1'b0;
                    thr_low   <= 1'b0;
                end else begin
                    thr_low <= 1'b1;
                end
            end

            // winner
            if (cal && sampled && flag_q != '0) begin
                thr_low <= 1'b0;
                misses  <= '0;
                if (trim[winner] == 4'd15) begin
                    range_err <= 1'b1;
                    cal       <= 1'b0;
                end else begin
                    trim[winner] <= trim[winner] + 4'd1;
                    history      <= next_history;
                    if (raises != 4'd8)
                        raises <= raises + 4'd1;
                    if (distinct) begin
                        done <= 1'b1;
                        cal  <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
