`timescale 1ns / 1fs

module pesca_cal_tb;

    localparam real CLOCK_NS = 31.25;
    localparam real CARRIER_HZ = 2.45e9;
    localparam int NOMINAL_TARGET = 1225;
    localparam int BITS = 6;

    localparam real TIMEOUT_NS = 100e3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        en = 1'b1;
    logic        data = 1'b0;
    logic [1:0]  win = 2'd0;
    logic [11:0] target = 12'(NOMINAL_TARGET);
    logic        div;
    logic        tx_data;
    logic        tx_drive;
    logic [5:0]  code;
    logic        busy;
    logic        done;
    real         carrier_hz;
    real         envelope_v;
    real         loop_a;

    pesca_cal cal (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .data     (data),
        .div      (div),
        .win      (win),
        .target   (target),
        .tx_data  (tx_data),
        .tx_drive (tx_drive),
        .code     (code),
        .busy     (busy),
        .done     (done)
    );

    pesca_tx_model model (
        .en         (en),
        .data       (tx_data),
        .drive      (tx_drive),
        .code       (code),
        .div        (div),
        .carrier_hz (carrier_hz),
        .envelope_v (envelope_v),
        .loop_a     (loop_a)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    // checks

    int checks = 0;
    int failures = 0;

    task automatic check(string name, bit passed);
        checks++;
        if (!passed) begin
            failures++;
            $display("failed: %s", name);
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int window_cycles(logic [1:0] setting);
        case (setting)
            2'd0:    return 256;
            2'd1:    return 128;
            2'd2:    return 32;
            default: return 8;
        endcase
    endfunction

    function automatic real window_s(logic [1:0] setting);
        return window_cycles(setting) * CLOCK_NS * 1e-9;
    endfunction

    // count of a window at a code, from the model's carrier with the driver quiet,
    // which is what the search reads
    function automatic real implied(logic [5:0] value);
        return model.quiet_carrier_at(value) / 16.0 * window_s(win);
    endfunction

    // The nearer of the two codes on either side of the target, with codes 0 and 63
    // for targets beyond the band.
    function automatic int nearest_code(int goal);
        if (implied(0) <= goal)
            return 0;
        for (int value = 0; value < 2 ** BITS - 1; value++)
            if (implied(value) > goal && implied(value + 1) <= goal)
                return implied(value) - goal <= goal - implied(value + 1) ? value : value + 1;
        return 2 ** BITS - 1;
    endfunction

    // decisions

    bit    trace = 1'b0;
    string case_name = "start";
    int    step = 0;
    int    dead_step = -1;

    always @(posedge en)
        step = 0;

    // The count and the carrier are taken before the edge that decides, and the kept
    // bit from the code after it.
    always @(posedge clk)
        if (cal.decide === 1'b1) begin : judge
            int   count;
            int   tested;
            int   bit_index;
            real  carrier;
            logic kept;
            string name;

            count = cal.window_count;
            tested = code;
            carrier = carrier_hz;
            bit_index = BITS - 1 - step;
            name = $sformatf("%s_decision%0d", case_name, step + 1);
            @(negedge clk);
            kept = code[bit_index];
            if (trace)
                $display("trace: %s code %0d carrier %.6e count %0d implied %.2f kept %b at %.3f us",
                    name, tested, carrier, count, carrier / 16.0 * window_s(win), kept, $realtime * 1e-3);
            if (step == dead_step)
                check(name, count == 0 && kept === 1'b0 && cal.cleared_count == 0);
            else
                check(name, magnitude(count - $floor(carrier / 16.0 * window_s(win))) <= 1.0
                    && kept === (count > target) && carrier == model.quiet_carrier_at(tested));
            step++;
        end

    // The driver is quiet and the loop carries no current until done. Each change is
    // judged 1 fs later, so the order of events within one time step is not taken
    // for a pulse.
    bit quiet;

    always @(done or tx_drive or loop_a) begin
        #1e-6;
        if (done !== 1'b1 && (tx_drive !== 1'b0 || loop_a != 0.0))
            quiet = 1'b0;
    end

    // search runs

    real rise_ns;
    real done_ns;
    bit  finished;

    task automatic sleep;
        quiet = 1'b1;
        en = 1'b0;
        data = 1'b0;
        #2000;
    endtask

    // en rises between clock edges, away from both
    task automatic wake;
        @(posedge clk);
        #7.3;
        en = 1'b1;
        rise_ns = $realtime;
    endtask

    // Icarus's disable fork here leaves the caller's branches running, so a caller
    // with branches of its own ends them after this returns.
    task automatic wait_done;
        finished = 1'b0;
        fork
            begin
                wait (done === 1'b1);
                finished = 1'b1;
            end
            #(TIMEOUT_NS);
        join_any
        disable fork;
        done_ns = $realtime;
        check({case_name, "_done"}, finished);
        check({case_name, "_decisions"}, step == BITS);
        check({case_name, "_quiet"}, quiet);
    endtask

    // six steps of 2 settling, the window and 4 handshake cycles, and 4 start cycles
    task automatic check_time;
        int cycles = 6 * (window_cycles(win) + 6) + 4;
        check({case_name, "_done_time"},
            finished && magnitude(done_ns - rise_ns - cycles * CLOCK_NS) <= CLOCK_NS);
    endtask

    task automatic check_code;
        int nearest = nearest_code(target);
        check({case_name, "_code"},
            finished && magnitude(implied(code) - target) <= magnitude(implied(nearest) - target) + 1.0);
    endtask

    task automatic search(string name, logic [1:0] setting, int goal);
        sleep();
        case_name = name;
        win = setting;
        target = 12'(goal);
        wake();
        wait_done();
    endtask

    // cases

    real nominal_error_pct;
    real nominal_done_us;
    bit  nominal_finished = 1'b0;

    task automatic nominal;
        search("nominal", 2'd0, NOMINAL_TARGET);
        check_time();
        check_code();
        nominal_finished = finished;
        // the error is that of the carrier that is sent, with the driver driving
        if (finished) begin
            nominal_error_pct = magnitude(model.carrier_at(code) - CARRIER_HZ) / CARRIER_HZ * 100.0;
            nominal_done_us = (done_ns - rise_ns) * 1e-3;
        end
    endtask

    task automatic band_ends;
        search("band_top", 2'd0, 1400);
        check({case_name, "_code"}, finished && code === 6'd0);
        search("band_bottom", 2'd0, 1000);
        check({case_name, "_code"}, finished && code === 6'd63);
    endtask

    task automatic wake_again;
        real first_rise;
        sleep();
        case_name = "wake_again";
        win = 2'd0;
        target = 12'(NOMINAL_TARGET);
        wake();
        first_rise = rise_ns;
        #(20e3 - ($realtime - first_rise));
        en = 1'b0;
        #1000;
        check({case_name, "_reset"}, busy === 1'b0 && done === 1'b0);
        #(30e3 - ($realtime - first_rise));
        en = 1'b1;
        rise_ns = $realtime;
        wait_done();
        check_time();
        check_code();
    endtask

    task automatic windows;
        for (int setting = 1; setting < 4; setting++) begin
            int cycles = window_cycles(2'(setting));
            search($sformatf("window%0d", cycles), 2'(setting),
                $rtoi(NOMINAL_TARGET * cycles / 256.0 + 0.5));
            check_time();
            check_code();
        end
    endtask

    // tx_data is high through the search, and tx_data, tx_drive and the loop follow
    // data after it
    bit searching = 1'b0;
    bit tx_data_high;

    always @(negedge clk)
        if (searching && en === 1'b1 && done !== 1'b1)
            tx_data_high &= tx_data === 1'b1;

    task automatic keyed;
        bit follows = 1'b1;
        bit drive_follows = 1'b1;
        bit loop_follows = 1'b1;
        bit carrier_follows = 1'b1;
        sleep();
        case_name = "keyed";
        win = 2'd0;
        target = 12'(NOMINAL_TARGET);
        data = 1'b1;
        tx_data_high = 1'b1;
        searching = 1'b1;
        wake();
        wait_done();
        searching = 1'b0;
        check({case_name, "_tx_data_search"}, tx_data_high);
        check_code();
        repeat (4) begin
            #500;
            loop_follows &= data ? magnitude(loop_a - model.loop_at(code)) <= 1e-9 : loop_a == 0.0;
            carrier_follows &= carrier_hz == (data ? model.carrier_at(code) : model.quiet_carrier_at(code));
            data = !data;
            #1;
            follows &= tx_data === data;
            drive_follows &= tx_drive === data;
        end
        check({case_name, "_tx_data_follows"}, finished && follows);
        check({case_name, "_tx_drive_follows"}, finished && drive_follows);
        check({case_name, "_loop_follows"}, finished && loop_follows);
        check({case_name, "_carrier_follows"}, finished && carrier_follows);
    endtask

    // data toggling through the search moves neither key
    task automatic toggled;
        sleep();
        case_name = "toggled";
        win = 2'd0;
        target = 12'(NOMINAL_TARGET);
        tx_data_high = 1'b1;
        searching = 1'b1;
        wake();
        fork
            forever begin
                #650.7;
                data = !data;
            end
        join_none
        wait_done();
        disable fork;
        searching = 1'b0;
        check({case_name, "_tx_data_search"}, tx_data_high);
        check_time();
        check_code();
    endtask

    // div held low through the window of one step, from the step's start or from the
    // middle of its open window; that decision must read 0 and clear its bit
    task automatic silent_div(string name, int at_step, bit mid_window);
        sleep();
        case_name = name;
        win = 2'd0;
        target = 12'(NOMINAL_TARGET);
        dead_step = at_step;
        wake();
        fork
            begin
                wait (step == dead_step);
                if (mid_window) begin
                    wait (cal.gate === 1'b1);
                    #(128 * CLOCK_NS);
                end else begin
                    @(negedge clk);
                end
                force model.div = 1'b0;
                wait (step == dead_step + 1);
                release model.div;
            end
        join_none
        wait_done();
        disable fork;
        release model.div;
        check_time();
        dead_step = -1;
    endtask

    // A window with no div edge must read as a count of 0 and clear its bit.
    task automatic dead_window;
        silent_div("dead_window", 2, 1'b0);
    endtask

    // div stops with the gate open, so the closed gate never comes back
    task automatic stopped_window;
        silent_div("stopped_window", 3, 1'b1);
    endtask

    // run

    string cases;

    initial begin
        trace = $test$plusargs("trace");
        if (!$value$plusargs("cases=%s", cases))
            cases = "all";
        if (cases != "all" && cases != "nominal")
            $fatal(1, "pesca_cal_tb: +cases=%s, only +cases=nominal is known", cases);

        // Both resets fall 1 ns after time 0, because a fall from x at time 0 can come
        // before the registers wait for it.
        #1;
        rst_n = 1'b0;
        en = 1'b0;

        wait (model.loaded === 1'b1);
        for (int value = 0; value < 2 ** BITS; value++)
            $display("model_f_c%0d_hz = %.7e", value, model.carrier_at(value));

        #100;
        rst_n = 1'b1;
        nominal();
        if (cases == "all") begin
            band_ends();
            wake_again();
            windows();
            keyed();
            toggled();
            dead_window();
            stopped_window();
        end
        sleep();

        $display("bench_checks = %0d", checks);
        $display("bench_failures = %0d", failures);
        if (nominal_finished) begin
            $display("carrier_error_pct = %.4f", nominal_error_pct);
            $display("done_us = %.3f", nominal_done_us);
        end
        $finish(0);
    end

endmodule
