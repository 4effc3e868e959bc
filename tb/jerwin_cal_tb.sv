`timescale 1ns/1ps

module jerwin_cal_tb;

    localparam real PERIOD = 200_000.0;
    localparam int  CLOCK_LIMIT = 60;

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
    real         sensor [8];

    string       cases;
    string       strengths;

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

    initial begin
        clk = 1'b1;
        #(PERIOD / 4) clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // results
    integer failures = 0;
    string  case_name;
    string  case_reason;
    integer case_failures;

    task automatic open_case(input string name);
        case_name     = name;
        case_reason   = "";
        case_failures = 0;
    endtask

    task automatic require(input bit ok, input string reason);
        if (!ok) begin
            failures++;
            case_failures++;
            if (case_reason == "")
                case_reason = reason;
        end
    endtask

    task automatic close_case();
        if (case_failures == 0)
            $display("case %s pass", case_name);
        else if (case_failures == 1)
            $display("case %s FAIL: %s", case_name, case_reason);
        else
            $display("case %s FAIL: %s (%0d failed checks)", case_name, case_reason, case_failures);
    endtask

    // flag timing, watched through every case
    realtime    flag_change   = -1.0;
    realtime    clock_fall    = -2.0;
    realtime    reset_rise    = -3.0;
    logic [7:0] flag_before;
    integer     timing_failures = 0;
    string      timing_reason   = "";
    integer     falls_measured  = 0;
    integer     edges_compared  = 0;

    task automatic require_timing(input bit ok, input string reason);
        if (!ok) begin
            failures++;
            timing_failures++;
            if (timing_reason == "")
                timing_reason = reason;
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(flag) begin
        flag_change = $realtime;
        require_timing(flag_change != clock_fall,
            $sformatf("flags changed to %b in the step of the falling clock edge at %0t", flag, $realtime));
        if (wta_rst === 1'b1) begin
            require_timing(flag === 8'h00 && magnitude($realtime - reset_rise - network.flag_fall_ns) < 0.001,
                $sformatf("flags changed to %b %.3f ns after wta_rst rose, flag_fall_ns %.3f",
                          flag, $realtime - reset_rise, network.flag_fall_ns));
            falls_measured++;
        end
    end

    always @(negedge clk) begin
        clock_fall = $realtime;
        require_timing(clock_fall != flag_change,
            $sformatf("flags changed in the step of the falling clock edge at %0t", $realtime));
        flag_before = flag;
        #1;
        if (rst_n === 1'b1) begin
            edges_compared++;
            require_timing(dut.flag_q === flag_before,
                $sformatf("flag_q %b after the falling edge at %0t, flags before it %b",
                          dut.flag_q, clock_fall, flag_before));
        end
    end

    // flags raised when the network reset arrives must be gone after the fall delay
    always @(posedge wta_rst) begin
        reset_rise = $realtime;
        if (flag !== 8'h00) begin
            #(network.flag_fall_ns + 1.0);
            if (wta_rst === 1'b1)
                require_timing(flag === 8'h00,
                    $sformatf("flags %b still up %.0f ns after wta_rst rose at %0t",
                              flag, network.flag_fall_ns + 1.0, reset_rise));
        end
    end

    // one clock: the decision sampled at the falling edge, the raise at the rising edge
    logic [7:0]  decision;
    logic        decision_thr_low;
    logic        hyst_mid;
    logic [1:0]  ex_mid;
    logic [31:0] code_before;
    logic        cal_before;
    logic        done_before;
    integer      raised;
    integer      raises;
    integer      clocks;
    integer      winners [8];

    function automatic integer lowest(logic [7:0] flags);
        for (int k = 0; k < 8; k++)
            if (flags[k] === 1'b1)
                return k;
        return -1;
    endfunction

    function automatic logic [3:0] nibble(logic [31:0] codes, integer k);
        return codes[4*k +: 4];
    endfunction

    // keep the verdict in a variable, because Icarus 13 crashes on a return
    // from inside nested loops
    function automatic bit eight_distinct();
        bit distinct = raises >= 8;
        for (int i = 0; i < 8; i++)
            for (int j = i + 1; j < 8; j++)
                if (winners[i] == winners[j])
                    distinct = 0;
        return distinct;
    endfunction

    task automatic clear_history();
        raises = 0;
        clocks = 0;
        for (int i = 0; i < 8; i++)
            winners[i] = -1;
    endtask

    function automatic string raised_text();
        if (raised < 0)
            return "no code raised";
        return $sformatf("code %0d raised", raised);
    endfunction

    task automatic step();
        integer changed;
        integer winner;

        @(negedge clk);
        decision         = flag;
        decision_thr_low = thr_low;
        #1;
        hyst_mid    = hyst_en;
        ex_mid      = ex_sel;
        code_before = code;
        cal_before  = cal;
        done_before = done;

        @(posedge clk);
        #1;
        clocks++;

        // at most one code raised, by one
        raised  = -1;
        changed = 0;
        for (int k = 0; k < 8; k++)
            if (nibble(code, k) !== nibble(code_before, k)) begin
                changed++;
                raised = k;
                require(nibble(code, k) === nibble(code_before, k) + 4'd1,
                    $sformatf("clock %0d: code %0d went from %0d to %0d", clocks, k,
                              nibble(code_before, k), nibble(code, k)));
            end
        require(changed <= 1, $sformatf("clock %0d: %0d codes changed at one edge", clocks, changed));

        // the raised code is the lowest flagged cell
        winner = lowest(decision);
        if (cal_before === 1'b1 && winner >= 0 && nibble(code_before, winner) != 4'd15)
            require(raised == winner,
                $sformatf("clock %0d: flags %b, %s", clocks, decision, raised_text()));
        else
            require(raised < 0,
                $sformatf("clock %0d: %s with cal %b and flags %b", clocks, raised_text(), cal_before, decision));

        if (raised >= 0) begin
            for (int i = 7; i > 0; i--)
                winners[i] = winners[i - 1];
            winners[0] = raised;
            raises++;
        end

        if (done === 1'b1 && done_before !== 1'b1)
            require(eight_distinct(),
                $sformatf("clock %0d: done after %0d raises, last winners %0d %0d %0d %0d %0d %0d %0d %0d",
                          clocks, raises, winners[7], winners[6], winners[5], winners[4],
                          winners[3], winners[2], winners[1], winners[0]));
    endtask

    function automatic bit running();
        return cal === 1'b1 && clocks < CLOCK_LIMIT;
    endfunction

    // reset, load the network, release in the middle of a decision window
    task automatic start(input string name);
        rst_n    = 1'b0;
        hyst_req = 1'b1;
        ex_req   = 2'b00;
        network.load({cases, "/network.params,", strengths, ",", cases, "/", name, ".params"});
        for (int k = 0; k < 8; k++)
            sensor[k] = network.level_na;
        @(posedge clk);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        clear_history();
    endtask

    function automatic string outcome();
        return $sformatf("done %b range_err %b stall_err %b cal %b after %0d clocks and %0d raises, code %h",
                         done, range_err, stall_err, cal, clocks, raises, code);
    endfunction

    task automatic moving_winner();
        integer previous;

        open_case("moving_winner");
        start("moving");
        previous = -1;
        while (running()) begin
            step();
            if (raised >= 0) begin
                require(raised != previous, $sformatf("clock %0d: code %0d raised twice in a row", clocks, raised));
                previous = raised;
            end
            if (raises < 8)
                require(done === 1'b0, $sformatf("clock %0d: done after %0d raises", clocks, raises));
        end
        require(done === 1'b1 && range_err === 1'b0 && stall_err === 1'b0, outcome());
        require(raises == 8, $sformatf("done after %0d raises", raises));
        require(code === 32'h1111_1111, $sformatf("code %h after calibration", code));
        close_case();
    endtask

    // cell 0 twice among the first eight raises
    task automatic repeated_winner();
        open_case("repeated_winner");
        start("repeat");
        while (running()) begin
            step();
            if (raises <= 8)
                require(done === 1'b0, $sformatf("clock %0d: done after %0d raises with cell 0 twice among them",
                                                 clocks, raises));
        end
        require(done === 1'b1 && range_err === 1'b0 && stall_err === 1'b0, outcome());
        require(raises == 9, $sformatf("done after %0d raises", raises));
        require(code === 32'h1111_1112, $sformatf("code %h after calibration", code));
        close_case();
    endtask

    // a whole calibration, with hyst_en and ex_sel low in every decision
    // window and at every rising edge
    task automatic calibrate_held();
        while (running()) begin
            step();
            require(hyst_mid === 1'b0 && ex_mid === 2'b00,
                $sformatf("clock %0d: hyst_en %b, ex_sel %b in the decision window during calibration",
                          clocks, hyst_mid, ex_mid));
            require(hyst_en === 1'b0 && ex_sel === 2'b00,
                $sformatf("clock %0d: hyst_en %b, ex_sel %b at the rising edge, cal was %b",
                          clocks, hyst_en, ex_sel, cal_before));
        end
    endtask

    // no hysteresis until the clock after cal falls
    task automatic hysteresis();
        open_case("hysteresis");
        start("moving");
        require(hyst_en === 1'b0, $sformatf("hyst_en %b after reset with hyst_req high", hyst_en));
        calibrate_held();
        require(done === 1'b1 && cal === 1'b0, outcome());

        // the clock in which cal fell
        @(negedge clk);
        #1;
        require(hyst_en === 1'b0, $sformatf("hyst_en %b in the clock in which cal fell", hyst_en));

        @(posedge clk);
        #1;
        require(hyst_en === 1'b1, $sformatf("hyst_en %b one clock after cal fell, hyst_req 1", hyst_en));

        // follows hyst_req from here on
        for (int i = 0; i < 3; i++) begin
            #(PERIOD / 8) hyst_req = 1'b0;
            #1;
            require(hyst_en === 1'b0, $sformatf("hyst_en %b with hyst_req 0, %0d clocks after cal fell",
                                                hyst_en, i + 1));
            #(PERIOD / 4) hyst_req = 1'b1;
            #1;
            require(hyst_en === 1'b1, $sformatf("hyst_en %b with hyst_req 1, %0d clocks after cal fell",
                                                hyst_en, i + 1));
            @(posedge clk);
            #1;
            require(hyst_en === 1'b1, $sformatf("hyst_en %b at the rising edge, %0d clocks after cal fell",
                                                hyst_en, i + 2));
        end
        close_case();
    endtask

    // three tied cells: no flag, then a decision under the lowered threshold
    task automatic tie();
        open_case("tie");
        start("tie");

        step();
        require(decision_thr_low === 1'b0, "first decision under the lowered threshold");
        require(decision === 8'h00, $sformatf("flags %b for three tied cells", decision));
        require(code === 32'h0, $sformatf("code %h after a clock with no flag", code));
        require(thr_low === 1'b1 && cal === 1'b1, $sformatf("thr_low %b cal %b after a clock with no flag",
                                                            thr_low, cal));

        step();
        require(decision_thr_low === 1'b1, "second decision not under the lowered threshold");
        require(decision === 8'b0101_0010, $sformatf("flags %b under the lowered threshold, cells 1 4 6 tied",
                                                     decision));
        require(code === 32'h0000_0010, $sformatf("code %h after the decision under the lowered threshold", code));
        require(thr_low === 1'b0, "thr_low still high after a flagged clock");

        while (running())
            step();
        require(done === 1'b1 && range_err === 1'b0 && stall_err === 1'b0, outcome());
        close_case();
    endtask

    // four tied cells under both thresholds, then thr_low after the stall
    task automatic stall();
        open_case("stall");
        start("stall");
        for (int i = 1; i <= 4; i++) begin
            step();
            require(decision === 8'h00, $sformatf("clock %0d: flags %b for four tied cells", i, decision));
            require(decision_thr_low === (i > 1), $sformatf("clock %0d: decision with thr_low %b",
                                                           i, decision_thr_low));
            require(code === 32'h0 && done === 1'b0 && range_err === 1'b0,
                $sformatf("clock %0d: %s", i, outcome()));
            if (i < 4)
                require(cal === 1'b1 && stall_err === 1'b0 && thr_low === 1'b1,
                    $sformatf("clock %0d with no flag: cal %b stall_err %b thr_low %b",
                              i, cal, stall_err, thr_low));
            else
                require(cal === 1'b0 && stall_err === 1'b1,
                    $sformatf("cal %b stall_err %b after four clocks with no flag", cal, stall_err));
        end
        close_case();

        open_case("stall_threshold");
        require(thr_low === 1'b0, $sformatf("thr_low %b at the edge that raised stall_err", thr_low));
        for (int i = 1; i <= 4; i++) begin
            step();
            require(thr_low === 1'b0 && decision_thr_low === 1'b0,
                $sformatf("thr_low %b %0d clocks after stall_err", thr_low, i));
            require(stall_err === 1'b1 && cal === 1'b0 && code === 32'h0,
                $sformatf("%0d clocks after stall_err: %s", i, outcome()));
        end
        close_case();
    endtask

    // a winner whose code is already 15
    task automatic range();
        logic [31:0] frozen;

        open_case("range");
        start("range");
        while (running()) begin
            step();
            if (raised >= 0)
                require(raised == 5, $sformatf("clock %0d: code %0d raised, cell 5 leads by 40%%", clocks, raised));
            if (cal_before === 1'b1 && lowest(decision) == 5 && nibble(code_before, 5) == 4'd15)
                require(range_err === 1'b1 && cal === 1'b0 && done === 1'b0 && code === code_before,
                    $sformatf("cell 5 won at code 15: %s", outcome()));
            else
                require(range_err === 1'b0, $sformatf("clock %0d: range_err with code %h", clocks, code_before));
        end
        require(range_err === 1'b1 && clocks == 16 && raises == 15 && code === 32'h00f0_0000, outcome());

        frozen = code;
        for (int i = 1; i <= 4; i++) begin
            step();
            require(code === frozen && cal === 1'b0 && range_err === 1'b1,
                $sformatf("%0d clocks after range_err: %s", i, outcome()));
        end
        close_case();
    endtask

    // rst_n in the middle of calibration, then a full calibration
    task automatic mid_reset();
        open_case("reset");
        start("moving");
        while (running() && raises < 3)
            step();
        require(raises == 3 && cal === 1'b1, outcome());

        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        require(code === 32'h0 && cal === 1'b1 && done === 1'b0 && range_err === 1'b0 && stall_err === 1'b0
                && thr_low === 1'b0 && hyst_en === 1'b0,
            $sformatf("in reset: %s thr_low %b hyst_en %b", outcome(), thr_low, hyst_en));

        // held over a whole clock
        @(negedge clk);
        #1;
        require(code === 32'h0 && cal === 1'b1 && wta_rst === 1'b1,
            $sformatf("in reset, clock low: code %h cal %b wta_rst %b", code, cal, wta_rst));
        @(posedge clk);
        #1;
        require(code === 32'h0 && cal === 1'b1 && wta_rst === 1'b0,
            $sformatf("in reset, clock high: code %h cal %b wta_rst %b", code, cal, wta_rst));

        #(PERIOD / 4) rst_n = 1'b1;
        clear_history();
        while (running())
            step();
        require(done === 1'b1 && range_err === 1'b0 && stall_err === 1'b0, outcome());
        require(raises == 8, $sformatf("done after %0d raises following the reset", raises));
        require(code === 32'h1111_1111, $sformatf("code %h after calibration following the reset", code));
        close_case();
    endtask

    // ex_sel while cal is high, watched through the excitation cases
    integer ex_during_cal = 0;

    always @(ex_sel)
        if (cal !== 1'b0 && ex_sel !== 2'b00)
            ex_during_cal++;

    // the clock in which cal fell, then the one after it
    task automatic excitation_handover(input logic [1:0] wanted);
        @(negedge clk);
        #1;
        require(ex_sel === 2'b00, $sformatf("ex_sel %b in the clock in which cal fell, ex_req %b", ex_sel, ex_req));

        @(posedge clk);
        #1;
        require(ex_sel === wanted, $sformatf("ex_sel %b one clock after cal fell, ex_req %b", ex_sel, ex_req));
    endtask

    // no lateral excitation until the clock after cal falls
    task automatic excitation();
        logic [1:0] request;

        open_case("excitation");
        start("moving");
        ex_req    = 2'b11;
        ex_during_cal = 0;
        #1;
        require(ex_sel === 2'b00, $sformatf("ex_sel %b after reset with ex_req 11", ex_sel));
        calibrate_held();
        require(done === 1'b1 && cal === 1'b0, outcome());
        require(code === 32'h1111_1111, $sformatf("code %h after calibration with ex_req 11", code));
        excitation_handover(2'b11);

        // follows ex_req from here on, within a clock and across its edges
        for (int i = 0; i < 8; i++) begin
            request = 2'(i);
            #(PERIOD / 8) ex_req = request;
            #1;
            require(ex_sel === request, $sformatf("ex_sel %b with ex_req %b, %0d clocks after cal fell",
                                                  ex_sel, request, i + 1));
            @(posedge clk);
            #1;
            require(ex_sel === request, $sformatf("ex_sel %b at the rising edge with ex_req %b, %0d clocks after cal fell",
                                                  ex_sel, request, i + 2));
        end
        require(ex_during_cal == 0, $sformatf("ex_sel raised %0d times while cal was high", ex_during_cal));
        close_case();
    endtask

    // rst_n in normal operation with the excitation on, then a full calibration
    task automatic excitation_reset();
        open_case("excitation_reset");
        start("moving");
        ex_req        = 2'b11;
        ex_during_cal = 0;
        while (running())
            step();
        require(done === 1'b1 && cal === 1'b0, outcome());
        excitation_handover(2'b11);

        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        require(ex_sel === 2'b00 && hyst_en === 1'b0 && cal === 1'b1,
            $sformatf("in reset: ex_sel %b hyst_en %b cal %b", ex_sel, hyst_en, cal));

        // held over a whole clock
        @(negedge clk);
        #1;
        require(ex_sel === 2'b00, $sformatf("in reset, clock low: ex_sel %b", ex_sel));
        @(posedge clk);
        #1;
        require(ex_sel === 2'b00, $sformatf("in reset, clock high: ex_sel %b", ex_sel));

        #(PERIOD / 4) rst_n = 1'b1;
        clear_history();
        calibrate_held();
        require(done === 1'b1 && range_err === 1'b0 && stall_err === 1'b0, outcome());
        require(code === 32'h1111_1111, $sformatf("code %h after calibration following the reset", code));
        excitation_handover(2'b11);
        require(ex_during_cal == 0, $sformatf("ex_sel raised %0d times while cal was high", ex_during_cal));
        close_case();
    endtask

    // an isolated input at 22 nA against a pair at 20 nA, the rest at 10 nA
    task automatic region_inputs(input integer isolated, input integer pair);
        for (int k = 0; k < 8; k++)
            sensor[k] = 10.0;
        sensor[isolated] = 22.0;
        sensor[pair]     = 20.0;
        sensor[pair + 1] = 20.0;
    endtask

    // The network runs on with no reset once cal is low, so each strength
    // is given settling clocks and then read at two rising edges.
    localparam int REGION_CLOCKS = 5;

    task automatic region_flags(input logic [1:0] strength, input logic [7:0] allowed, input string placement);
        logic [7:0] first;

        ex_req = strength;
        repeat (REGION_CLOCKS) @(posedge clk);
        first = flag;
        @(posedge clk);
        require(flag === first, $sformatf("%s, ex_sel %b: flags %b then %b a clock later",
                                          placement, ex_sel, first, flag));
        require(ex_sel === strength, $sformatf("%s: ex_sel %b with ex_req %b", placement, ex_sel, strength));
        require($countones(flag) == 1 && (flag & allowed) === flag,
            $sformatf("%s, ex_sel %b: flags %b, one of %b expected", placement, ex_sel, flag, allowed));
    endtask

    // Hysteresis stays off, as in benches/excitation.sp, so each strength
    // settles whatever the previous one flagged.
    task automatic region_placement(input integer isolated, input integer pair);
        string      placement = $sformatf("22 nA on cell %0d, 20 nA on cells %0d and %0d", isolated, pair, pair + 1);
        logic [7:0] isolated_flag = 8'b1 << isolated;
        logic [7:0] pair_flags    = 8'b11 << pair;

        start("region");
        hyst_req = 1'b0;
        while (running())
            step();
        require(done === 1'b1 && cal === 1'b0, $sformatf("%s: %s", placement, outcome()));
        region_inputs(isolated, pair);
        region_flags(2'b11, pair_flags, placement);
        region_flags(2'b00, isolated_flag, placement);
        region_flags(2'b11, pair_flags, placement);
    endtask

    // the model with lateral excitation, lambda_11 from model/typical.params
    task automatic region();
        open_case("region");
        region_placement(0, 4);
        region_placement(3, 6);
        close_case();
    endtask

    initial begin
        rst_n    = 1'b0;
        hyst_req = 1'b1;
        ex_req   = 2'b00;
        for (int k = 0; k < 8; k++)
            sensor[k] = 0.0;
        if (!$value$plusargs("cases=%s", cases))
            $fatal(1, "no +cases=DIRECTORY given");
        if (!$value$plusargs("strengths=%s", strengths))
            $fatal(1, "no +strengths=PATH given");

        moving_winner();
        repeated_winner();
        hysteresis();
        tie();
        stall();
        range();
        mid_reset();
        excitation();
        excitation_reset();
        region();

        open_case("flag_timing");
        case_failures = timing_failures;
        case_reason   = timing_reason;
        require(falls_measured > 0, "no flag fall measured");
        require(edges_compared > 0, "no falling edge compared");
        close_case();

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(1000 * PERIOD);
        $fatal(1, "bench time-out at %0t", $realtime);
    end

endmodule
