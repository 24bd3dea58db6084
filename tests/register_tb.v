// ============================================================================
// register_tb.v : testbench of the segment-enable register
// ============================================================================

`timescale 1ps/1ps

module register_tb;

    // ------------------------------------------------------------------------
    // Timing (ps)
    // ------------------------------------------------------------------------
    localparam integer PERIOD    = 1010;
    localparam integer HALF      = PERIOD / 2;
    localparam integer SCLK_HALF = 400;
    localparam integer STROBE    = 4;
    localparam integer NEAR      = 30;
    localparam integer WATCHDOG  = 50000000;

    reg        in;
    reg        sclk;
    reg        sdi;
    reg        load;
    reg        rst;
    reg        por_n;
    wire [2:0] en;

    segment_register dut (
        .in    (in),
        .sclk  (sclk),
        .sdi   (sdi),
        .load  (load),
        .rst   (rst),
        .por_n (por_n),
        .en    (en)
    );

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------
    integer passed   = 0;
    integer failed   = 0;
    string  scenario = "power-on";
    string  selected = "all";

    task automatic check(input string name, input bit ok, input string detail);
        if (ok)
            passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL %s %s: %s", scenario, name, detail);
        end
    endtask

    task automatic summary;
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    initial begin
        #WATCHDOG;
        check("watchdog", 1'b0, $sformatf("still running at %0d ps", $time));
        summary;
    end

    // ------------------------------------------------------------------------
    // IN clock
    // ------------------------------------------------------------------------
    // Clearing running lets the current period finish, so IN always stops low.
    reg     running   = 1'b0;
    integer edges     = 0;
    integer edge_time = -1;

    always begin
        wait (running);
        #HALF in = 1'b1;
        #HALF in = 1'b0;
    end

    always @(posedge in) begin
        edges     = edges + 1;
        edge_time = $time;
    end

    task automatic stop_clock;
        running = 1'b0;
        #PERIOD;
    endtask

    // ------------------------------------------------------------------------
    // Step monitors
    // ------------------------------------------------------------------------
    integer   por_time       = -1;
    integer   last_change    = -1;
    integer   last_step_edge = 0;
    integer   lsb_misses     = 0;
    integer   spacing_misses = 0;
    integer   launch_misses  = 0;
    integer   trace_count    = 0;
    integer   trace_value [0:63];
    integer   trace_edge  [0:63];
    integer   target_edge    = -1;
    reg       bench_write    = 1'b0;
    reg [2:0] last_en;

    always @(negedge por_n) begin
        por_time       = $time;
        last_step_edge = edges;
    end

    always @(posedge por_n)
        last_step_edge = edges;

    always @(dut.target)
        target_edge = edges;

    // A change at the time of the por_n fall is the clear, and one at time
    // 0 before any clear is the wake-up value, so neither counts as a step.
    always @(en) begin
        if (!bench_write && $time != por_time && !($time == 0 && por_time < 0)) begin
            if (in !== 1'b1 || por_n !== 1'b1 || edge_time != $time || last_change == $time) begin
                launch_misses = launch_misses + 1;
                $display("FAIL %s launch edge: en %b to %b at %0d ps, IN %b, last IN rising edge at %0d ps",
                         scenario, last_en, en, $time, in, edge_time);
            end

            if (^{en, last_en} === 1'bx || (en > last_en ? en - last_en : last_en - en) != 1) begin
                lsb_misses = lsb_misses + 1;
                $display("FAIL %s one LSB: en %b to %b at %0d ps", scenario, last_en, en, $time);
            end

            if (edges - last_step_edge < 3) begin
                spacing_misses = spacing_misses + 1;
                $display("FAIL %s spacing: en %b to %b at IN edge %0d, previous step or clear at edge %0d",
                         scenario, last_en, en, edges, last_step_edge);
            end
            last_step_edge = edges;

            if (trace_count < 64) begin
                trace_value[trace_count] = en;
                trace_edge[trace_count]  = edges;
            end
            trace_count = trace_count + 1;
        end
        last_en     = en;
        last_change = $time;
    end

    task automatic close_scenario;
        check("one LSB",     lsb_misses == 0,     $sformatf("%0d changes", lsb_misses));
        check("spacing",     spacing_misses == 0, $sformatf("%0d changes", spacing_misses));
        check("launch edge", launch_misses == 0,  $sformatf("%0d changes", launch_misses));
        lsb_misses     = 0;
        spacing_misses = 0;
        launch_misses  = 0;
    endtask

    // ------------------------------------------------------------------------
    // Final-value monitor
    // ------------------------------------------------------------------------
    // Every load strobe and reset starts a watch. A later request replaces
    // the pending one, because only the newest target has to be reached.
    integer   request      = 0;
    reg [2:0] shifted_code = 3'd0;

    task automatic watch_final(input integer id, input integer from, input integer code);
        integer span;
        span = (from > code ? from - code : code - from) * 3 + 4;
        #(span * PERIOD);
        if (id == request)
            check($sformatf("final %0d to %0d", from, code), en === code,
                  $sformatf("en is %0d %0d IN periods after the request", en, span));
    endtask

    always @(posedge load)
        if (por_n === 1'b1 && rst === 1'b0) begin
            request = request + 1;
            fork
                watch_final(request, en, shifted_code);
            join_none
        end

    always @(posedge rst)
        if (por_n === 1'b1) begin
            request = request + 1;
            fork
                watch_final(request, en, 0);
            join_none
        end

    always @(negedge por_n)
        request = request + 1;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    integer strobe_edges;
    integer strobe_time;
    integer strobe_from;

    task automatic shift(input [2:0] code);
        integer index;
        for (index = 2; index >= 0; index = index - 1) begin
            sdi = code[index];
            #SCLK_HALF sclk = 1'b1;
            #SCLK_HALF sclk = 1'b0;
        end
        shifted_code = code;
    endtask

    // mark the request, then hold the strobe
    task automatic start_request;
        trace_count  = 0;
        strobe_edges = edges;
        strobe_time  = $time;
        strobe_from  = en;
    endtask

    task automatic strobe;
        start_request;
        load = 1'b1;
        #(STROBE * PERIOD) load = 1'b0;
    endtask

    task automatic wait_until(input integer time_ps);
        if (time_ps > $time)
            #(time_ps - $time);
    endtask

    task automatic wait_for(input integer code, input integer limit, output bit reached);
        integer start;
        start = edges;
        while (en !== code && edges - start < limit)
            @(en or posedge in);
        reached = en === code;
    endtask

    function automatic string trace_text;
        integer index;
        trace_text = $sformatf("from %0d at IN edge %0d:", strobe_from, strobe_edges);
        for (index = 0; index < trace_count && index < 64; index = index + 1)
            trace_text = $sformatf("%s %0d@%0d", trace_text, trace_value[index], trace_edge[index]);
    endfunction

    // One LSB per step from the strobe's value to code, the first step no
    // earlier than the third IN edge (two sync flops).
    function automatic bit ramp_ok(input integer code);
        integer index;
        integer distance;
        integer direction;
        distance  = strobe_from > code ? strobe_from - code : code - strobe_from;
        direction = strobe_from > code ? -1 : 1;
        ramp_ok   = trace_count == distance;
        for (index = 0; index < distance && index < trace_count && index < 64; index = index + 1)
            if (trace_value[index] != strobe_from + direction * (index + 1))
                ramp_ok = 1'b0;
        if (trace_count > 0 && trace_edge[0] < strobe_edges + 3)
            ramp_ok = 1'b0;
    endfunction

    function automatic integer settle_time(input integer code);
        settle_time = strobe_time
                    + ((strobe_from > code ? strobe_from - code : code - strobe_from) * 3 + 4) * PERIOD
                    + 1;
    endfunction

    // shift, strobe and check the way to code
    task automatic move(input integer code, input string label);
        shift(code);
        strobe;
        wait_until(settle_time(code));
        check($sformatf("%s ramp", label), ramp_ok(code), trace_text());
        check($sformatf("%s reached", label), en === code, $sformatf("en is %0d", en));
    endtask

    // ------------------------------------------------------------------------
    // Clear with IN stopped low
    // ------------------------------------------------------------------------
    task automatic clear_stopped;
        integer first;
        first = edges;
        por_n  = 1'b0;
        #1;
        check("en 0 at once", en === 3'd0 && last_change == por_time,
              $sformatf("en is %b, last change at %0d ps, por_n fell at %0d ps", en, last_change, por_time));
        check("state cleared",
              dut.target === 3'd0 && dut.spacing === 2'd0 && dut.load_sync === 3'd0 && dut.reset_sync === 2'd0,
              $sformatf("target %b, spacing %b, load_sync %b, reset_sync %b",
                        dut.target, dut.spacing, dut.load_sync, dut.reset_sync));
        check("no IN edge", edges == first && in === 1'b0,
              $sformatf("%0d IN edges, IN %b", edges - first, in));
        #(2 * PERIOD) por_n = 1'b1;
    endtask

    // release and run IN with no load
    task automatic run_idle;
        #(PERIOD / 4);
        running = 1'b1;
        start_request;
        repeat (20) @(posedge in);
        #1;
        check("idle stays 0", en === 3'd0 && trace_count == 0, $sformatf("en is %b, %s", en, trace_text()));
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    task automatic power_on;
        scenario = "power-on";
        in    = 1'b0;
        sclk  = 1'b0;
        sdi   = 1'b0;
        load  = 1'b0;
        rst   = 1'b0;
        por_n = 1'b1;
        #(5 * PERIOD);
`ifdef WAKE_AT_SEVEN
        check("starts at 7", en === 3'd7, $sformatf("en is %b", en));
`else
        check("starts unknown", en === 3'bxxx, $sformatf("en is %b", en));
`endif
        clear_stopped;
        run_idle;
        close_scenario;
    endtask

    task automatic clear_from_seven;
        scenario = "clear-from-seven";
        stop_clock;
        bench_write = 1'b1;
        dut.en      = 3'd7;
        dut.target  = 3'd7;
        dut.spacing = 2'd2;
        #1 bench_write = 1'b0;
        #PERIOD;
        check("held at 7", en === 3'd7, $sformatf("en is %b", en));
        clear_stopped;
        run_idle;
        close_scenario;
    endtask

    task automatic pairs;
        integer a;
        integer b;
        scenario = "pairs";
        for (a = 0; a < 8; a = a + 1)
            for (b = 0; b < 8; b = b + 1)
                if (a != b) begin
                    move(a, $sformatf("%0d-%0d load a", a, b));
                    move(b, $sformatf("%0d-%0d load b", a, b));
                end
        close_scenario;
    endtask

    task automatic reset_running;
        scenario = "reset";
        move(7, "load 7");

        rst = 1'b1;
        start_request;
        wait_until(settle_time(0));
        check("7 to 0 ramp", ramp_ok(0), trace_text());
        check("7 to 0 reached", en === 3'd0, $sformatf("en is %0d", en));

        shift(5);
        strobe;
        repeat (10) @(posedge in);
        #1;
        check("load ignored in reset", en === 3'd0 && trace_count == 0, trace_text());

        rst = 1'b0;
        start_request;
        repeat (10) @(posedge in);
        #1;
        check("0 after release", en === 3'd0 && trace_count == 0, trace_text());

        move(3, "load 3 after reset");
        close_scenario;
    endtask

    task automatic turn;
        integer index;
        integer peak;
        integer peak_index;
        bit     reached;
        bit     shape;
        scenario = "turn";
        if (en !== 3'd0)
            move(0, "load 0");

        shift(7);
        strobe;
        shift(1);
        wait_for(3, 30, reached);
        check("rises to 3", reached, $sformatf("en is %0d", en));

        #100;
        strobe;
        repeat (20) @(posedge in);
        #1;

        // rise then fall, at most the step already due past 3
        peak       = strobe_from;
        peak_index = -1;
        for (index = 0; index < trace_count && index < 64; index = index + 1)
            if (trace_value[index] > peak) begin
                peak       = trace_value[index];
                peak_index = index;
            end
        shape = trace_count > 0 && trace_count < 64;
        for (index = 1; index < trace_count && index < 64; index = index + 1)
            if (index <= peak_index ? trace_value[index] <= trace_value[index - 1]
                                    : trace_value[index] >= trace_value[index - 1])
                shape = 1'b0;
        check("turns once", shape && peak <= 4, trace_text());
        check("ends at 1", en === 3'd1, $sformatf("en is %0d", en));
        close_scenario;
    endtask

    // one strobe at a given delay after an IN rising edge
    task automatic strobe_near(input integer code, input integer delay, input string side,
                               input string label);
        shift(code);
        @(posedge in);
        #(delay);
        strobe;
        check({"target taken ", side}, target_edge == strobe_edges + 3 || target_edge == strobe_edges + 4,
              $sformatf("strobe at IN edge %0d, target at edge %0d", strobe_edges, target_edge));
        wait_until(settle_time(code));
        check({label, " ramp"}, ramp_ok(code), trace_text());
        check({label, " reached"}, en === code[2:0], $sformatf("en is %0d", en));
    endtask

    task automatic strobe_edge;
        scenario = "strobe-edge";
        if (en !== 3'd0)
            move(0, "load 0");

        strobe_near(5, PERIOD - NEAR, "before", "0 to 5");
        strobe_near(2, NEAR, "after", "5 to 2");
        close_scenario;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // +scenario=NAME runs the power-on and then that scenario only.
    initial begin
        if (!$value$plusargs("scenario=%s", selected))
            selected = "all";

        power_on;
        if (selected == "all" || selected == "clear-from-seven")
            clear_from_seven;
        if (selected == "all" || selected == "pairs")
            pairs;
        if (selected == "all" || selected == "reset")
            reset_running;
        if (selected == "all" || selected == "turn")
            turn;
        if (selected == "all" || selected == "strobe-edge")
            strobe_edge;

        scenario = "end";
        check("known scenario",
              selected == "all" || selected == "power-on" || selected == "clear-from-seven"
              || selected == "pairs" || selected == "reset" || selected == "turn"
              || selected == "strobe-edge",
              $sformatf("no scenario %s", selected));
        repeat (4) @(posedge in);
        close_scenario;
        summary;
    end

endmodule
