`timescale 1ns / 1ps

module chopctl_tb;

    localparam int HALF_PERIOD = 2500;
    localparam int PERIOD = 2 * HALF_PERIOD;
    localparam int RECORD_PERIODS = 1024;
    localparam int SHORT_RECORD_PERIODS = 5;

    // start sequence lengths in periods
    localparam int HELD = 20;
    localparam int SETTLE = 32;
    localparam int RELEASE_ALONE = 48;
    localparam int RELEASE_ACQUIRE = 80;
    localparam int ACQUIRE_ALONE = 80;

    localparam int CHOP_FIRST = HELD;
    localparam int RELEASE_FIRST = CHOP_FIRST + SETTLE;
    localparam int ACQUIRE_FIRST = RELEASE_FIRST + RELEASE_ALONE;
    localparam int ALONE_FIRST = ACQUIRE_FIRST + RELEASE_ACQUIRE;
    localparam int RECORD_FIRST = ALONE_FIRST + ACQUIRE_ALONE;

    // en is seen by the controller at the third rising edge after it changes
    localparam int LATENCY = 3;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic en = 1'b0;

    wire clk_gated, settle, release_on, acquire, transfer, record, record_transfer;
    wire short_clk_gated, short_settle, short_release_on, short_acquire, short_transfer;
    wire short_record, short_record_transfer;

    chopctl #(.RECORD_PERIODS(RECORD_PERIODS)) dut (
        .clk, .rst_n, .en, .clk_gated, .settle, .release_on, .acquire, .transfer,
        .record, .record_transfer
    );

    chopctl #(.RECORD_PERIODS(SHORT_RECORD_PERIODS)) short_dut (
        .clk, .rst_n, .en,
        .clk_gated(short_clk_gated), .settle(short_settle), .release_on(short_release_on),
        .acquire(short_acquire), .transfer(short_transfer), .record(short_record),
        .record_transfer(short_record_transfer)
    );

    // clock, high (phase 1) first
    always #(HALF_PERIOD) clk = !clk;

    // failures
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 30)
                $display("FAIL at %0d ns, period %0d: %s", $time, period(), what);
        end
    endtask

    task automatic check_equal(input int got, input int expected, input string what);
        check(got == expected, $sformatf("%s is %0d, expected %0d", what, got, expected));
    endtask

    // expected sequence
    // edges counts rising edges of clk; start_edge is the edge that begins period 0 of
    // the sequence and stop_edge the edge at which the controller holds again
    int edges = 0;
    int start_edge = -1;
    int stop_edge = -1;
    int reset_time = -1;

    function automatic int period();
        if (start_edge < 0 || edges < start_edge)
            return -1;
        if (stop_edge >= 0 && edges >= stop_edge)
            return -1;
        return edges - start_edge;
    endfunction

    function automatic bit running_expected(int k);
        return k >= CHOP_FIRST;
    endfunction

    function automatic bit settle_expected(int k);
        return k < RELEASE_FIRST;
    endfunction

    function automatic bit release_expected(int k);
        return k >= RELEASE_FIRST && k < ALONE_FIRST;
    endfunction

    function automatic bit acquire_expected(int k);
        return k >= ACQUIRE_FIRST && k < RECORD_FIRST;
    endfunction

    function automatic bit transfer_expected(int k);
        if (k >= ACQUIRE_FIRST && k < ALONE_FIRST)
            return 1'b1;
        return k >= ALONE_FIRST && k < RECORD_FIRST && (k - ALONE_FIRST) % 4 == 0;
    endfunction

    function automatic bit record_expected(int k);
        return k >= RECORD_FIRST;
    endfunction

    function automatic bit record_transfer_expected(int k, int group);
        return k >= RECORD_FIRST && (k - RECORD_FIRST) % group == group - 1;
    endfunction

    // stimulus helpers, each called between clock edges
    task automatic set_en(input bit value);
        en = value;
        if (value && rst_n) begin
            start_edge = edges + LATENCY;
            stop_edge = -1;
        end else if (!value && start_edge >= 0) begin
            stop_edge = edges + LATENCY;
        end
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        reset_time = $time;
        start_edge = -1;
        stop_edge = -1;
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        if (en) begin
            start_edge = edges + LATENCY;
            stop_edge = -1;
        end
    endtask

    task automatic wait_period(input int k);
        while (period() != k)
            @(posedge clk);
    endtask

    // run statistics, kept from period 0 of each sequence
    int chop_first, settle_last, release_first, release_last, acquire_first, acquire_last;
    int record_first, alone_transfer_first, alone_transfer_last, low_phases_in_settle;
    int transfers_held, transfers_settle, transfers_release, transfers_fast;
    int transfers_alone, transfers_record;
    int record_transfers[$];
    int short_record_transfers[$];
    int last_period;

    task automatic clear_run();
        chop_first = -1;
        settle_last = -1;
        release_first = -1;
        release_last = -1;
        acquire_first = -1;
        acquire_last = -1;
        record_first = -1;
        alone_transfer_first = -1;
        alone_transfer_last = -1;
        low_phases_in_settle = 0;
        transfers_held = 0;
        transfers_settle = 0;
        transfers_release = 0;
        transfers_fast = 0;
        transfers_alone = 0;
        transfers_record = 0;
        record_transfers.delete();
        short_record_transfers.delete();
        last_period = -1;
    endtask

    // every first and last period, and the strobe count of every step, of a sequence
    // that has run into record as far as last_period
    task automatic check_run(input string name);
        check(last_period >= RECORD_FIRST + SHORT_RECORD_PERIODS,
              $sformatf("%s did not reach record", name));
        check_equal(chop_first, CHOP_FIRST, {name, ": first low phase"});
        check_equal(low_phases_in_settle, SETTLE, {name, ": low phases with settle high"});
        check_equal(settle_last, RELEASE_FIRST - 1, {name, ": last period of settle"});
        check_equal(release_first, RELEASE_FIRST, {name, ": first period of release"});
        check_equal(release_last, ALONE_FIRST - 1, {name, ": last period of release"});
        check_equal(acquire_first, ACQUIRE_FIRST, {name, ": first period of acquire"});
        check_equal(acquire_last, RECORD_FIRST - 1, {name, ": last period of acquire"});
        check_equal(record_first, RECORD_FIRST, {name, ": first period of record"});
        check_equal(transfers_held, 0, {name, ": transfers while held"});
        check_equal(transfers_settle, 0, {name, ": transfers in settle"});
        check_equal(transfers_release, 0, {name, ": transfers in release alone"});
        check_equal(transfers_fast, RELEASE_ACQUIRE, {name, ": transfers in release with acquire"});
        check_equal(transfers_alone, ACQUIRE_ALONE / 4, {name, ": transfers in acquire alone"});
        check_equal(transfers_record, 0, {name, ": transfers in record"});
        check_equal(alone_transfer_first, ALONE_FIRST, {name, ": first transfer of acquire alone"});
        check_equal(alone_transfer_last, RECORD_FIRST - 4, {name, ": last transfer of acquire alone"});

        // record strobes, every group that the run completed
        check_equal(record_transfers.size(),
                    (last_period - RECORD_FIRST + 1) / RECORD_PERIODS,
                    {name, ": record transfers"});
        foreach (record_transfers[i])
            check_equal(record_transfers[i], RECORD_FIRST + (i + 1) * RECORD_PERIODS - 1,
                        $sformatf("%s: record transfer %0d", name, i + 1));
        check_equal(short_record_transfers.size(),
                    (last_period - RECORD_FIRST + 1) / SHORT_RECORD_PERIODS,
                    {name, ": record transfers with a group of five"});
        if (short_record_transfers.size() > 0)
            check_equal(short_record_transfers[0], RECORD_FIRST + SHORT_RECORD_PERIODS - 1,
                        {name, ": first record transfer with a group of five"});
    endtask

    // period by period, in the high phase
    always @(posedge clk) begin
        int k;
        edges++;
        #(HALF_PERIOD / 2);
        k = period();

        check(clk_gated === 1'b1, "clk_gated low in phase 1");
        check_equal(settle, settle_expected(k), "settle");
        check_equal(release_on, release_expected(k), "release");
        check_equal(acquire, acquire_expected(k), "acquire");
        check_equal(transfer, transfer_expected(k), "transfer");
        check_equal(record, record_expected(k), "record");
        check_equal(record_transfer, record_transfer_expected(k, RECORD_PERIODS),
                    "record_transfer");
        check_equal(short_record_transfer,
                    record_transfer_expected(k, SHORT_RECORD_PERIODS),
                    "record_transfer with a group of five");
        check({short_clk_gated, short_settle, short_release_on, short_acquire, short_transfer,
               short_record} === {clk_gated, settle, release_on, acquire, transfer, record},
              "second controller differs");

        if (k == 0)
            clear_run();
        if (k >= 0) begin
            last_period = k;
            if (settle)
                settle_last = k;
            if (release_on && release_first < 0)
                release_first = k;
            if (release_on)
                release_last = k;
            if (acquire && acquire_first < 0)
                acquire_first = k;
            if (acquire)
                acquire_last = k;
            if (record && record_first < 0)
                record_first = k;
            if (record_transfer)
                record_transfers.push_back(k);
            if (short_record_transfer)
                short_record_transfers.push_back(k);
        end

        // transfers counted in the step where the sequence stands
        if (transfer) begin
            if (k < CHOP_FIRST)
                transfers_held++;
            else if (k < RELEASE_FIRST)
                transfers_settle++;
            else if (k < ACQUIRE_FIRST)
                transfers_release++;
            else if (k < ALONE_FIRST)
                transfers_fast++;
            else if (k < RECORD_FIRST) begin
                transfers_alone++;
                if (alone_transfer_first < 0)
                    alone_transfer_first = k;
                alone_transfer_last = k;
            end else
                transfers_record++;
        end
    end

    // clock gate, in the low phase
    always @(negedge clk) begin
        int k;
        #(HALF_PERIOD / 2);
        k = period();
        check(clk_gated === !running_expected(k),
              $sformatf("clk_gated %b in phase 2", clk_gated));
        if (k >= 0 && !clk_gated) begin
            if (chop_first < 0)
                chop_first = k;
            if (settle)
                low_phases_in_settle++;
        end
    end

    // edges only at clock edges, or at once on reset
    always @(clk_gated) begin
        #0;
        check($time % HALF_PERIOD == 0 || $time == reset_time,
              "clk_gated moved between clock edges");
        check(clk_gated === clk || clk_gated === 1'b1,
              "clk_gated fell while clk was high");
    end

    // every low phase of clk_gated is a whole one, so a runt of zero width fails here too
    int fall_time = -1;

    always @(negedge clk_gated)
        fall_time = $time;

    always @(posedge clk_gated)
        if (fall_time >= 0 && $time != reset_time)
            check_equal($time - fall_time, HALF_PERIOD, "low phase of clk_gated in ns");

    always @(settle, release_on, acquire, transfer, record, record_transfer)
        check($time % PERIOD == 0 || $time == reset_time,
              "a control moved away from a rising clock edge");

    initial begin
        clear_run();

        // in reset with en rising
        repeat (3) @(posedge clk);
        #(HALF_PERIOD / 3);
        check({clk_gated, settle, release_on, acquire, transfer, record, record_transfer}
              === 7'b1100000, "outputs in reset");
        set_en(1'b1);
        @(negedge clk);
        #(HALF_PERIOD * 2 / 5);
        release_reset();

        // first sequence far into record, then en falls and rises
        wait_period(RECORD_FIRST + 2 * RECORD_PERIODS + 12);
        #(PERIOD * 37 / 100);
        set_en(1'b0);
        wait (stop_edge >= 0 && edges >= stop_edge);
        check_run("sequence after reset");
        repeat (25) @(posedge clk);
        #(PERIOD * 81 / 100);
        set_en(1'b1);

        // the restart runs the whole sequence and its own record groups
        wait_period(RECORD_FIRST + RECORD_PERIODS + 7);
        #(PERIOD * 13 / 100);
        set_en(1'b0);
        wait (stop_edge >= 0 && edges >= stop_edge);
        check_run("sequence after en rose in record");

        // en low for a few periods, then reset in the middle of the next sequence
        repeat (4) @(posedge clk);
        #(PERIOD * 3 / 10);
        set_en(1'b1);
        wait_period(130);
        @(negedge clk);
        #(HALF_PERIOD / 3);
        assert_reset();
        #1;
        check({clk_gated, settle, release_on, acquire, transfer, record, record_transfer}
              === 7'b1100000, "outputs at once after reset in the low phase");
        repeat (10) @(posedge clk);
        #(PERIOD * 7 / 10);
        release_reset();

        // the sequence after that reset, to the second group of five in record
        wait_period(RECORD_FIRST + 2 * SHORT_RECORD_PERIODS);
        @(negedge clk);
        check_run("sequence after reset in release with acquire");

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a sequence that never reaches its end is a failure, not a pass
    initial begin
        #(64'd8000 * PERIOD);
        $display("FAIL: time-out at %0d ns", $time);
        $fatal(1, "time-out");
    end

endmodule
