`timescale 1ns/1ps

module tb_gefacmp_dr_add4;

    parameter real GAP = 0.15;
    parameter real TIMEOUT = 50.0;
    parameter real RESET_TIME = 5.0;
    // the pt12 ripple of the bank takes close to 10 ns in STA at both corners
    parameter real BANK_SETTLE = 20.0;
    parameter integer SEED = 32'h1d0c_a7e5;
    parameter integer DETAIL_LIMIT = 20;
    // a=5 b=3 ci=1, where ci arrives last in order c and flips sum bit 0
    parameter integer TRACE_WORD = 9'h135;
    parameter integer TRACE_ORDER = 2;

    localparam integer ORDERS = 4;
    localparam integer VALID = 0;
    localparam integer RETURN = 1;

    reg  [3:0] a_t, a_f, b_t, b_f, x, y;
    reg        ci_t, ci_f, rst_n, z;
    wire [3:0] s_t, s_f, ms, ps;
    wire       co_t, co_f, ack, mco, pco;

    gefacmp_dr_add4 dut (
        .a_t(a_t), .a_f(a_f), .b_t(b_t), .b_f(b_f), .ci_t(ci_t), .ci_f(ci_f),
        .s_t(s_t), .s_f(s_f), .co_t(co_t), .co_f(co_f), .ack(ack), .rst_n(rst_n),
        .x(x), .y(y), .z(z), .ms(ms), .mco(mco), .ps(ps), .pco(pco)
    );

    string sdf_file;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "no SDF file, give +sdf=FILE");
        $sdf_annotate(sdf_file, dut);
    end

    integer word, order, phase, running, tracing;
    integer arrival [0:8];
    reg [4:0] expected;
    reg [31:0] random;

    integer words, wrong [0:1], both [0:1], timeout [0:1], bank_wrong, details;
    reg [4:0] was_wrong, was_both;

    real phase_start, last_cpl, go_rise, margin, done_rise, done_fall, delay_rise, delay_fall;
    integer margin_word, margin_order;

    function automatic string bit_name(input integer index);
        if (index == 4)
            bit_name = "co";
        else
            bit_name = $sformatf("s%0d", index);
    endfunction

    function automatic string order_name(input integer index);
        order_name = index == 0 ? "a" : index == 1 ? "b" : index == 2 ? "c" : "d";
    endfunction

    function automatic string phase_name(input integer index);
        phase_name = index == VALID ? "valid" : "return";
    endfunction

    task automatic detail(input string kind, input string where);
        begin
            details = details + 1;
            if (details <= DETAIL_LIMIT)
                $display("DETAIL %s word=%0d order=%s phase=%s bit=%s time_ps=%0.1f", kind, word,
                         order_name(order), phase_name(phase), where, $realtime * 1000.0);
            else if (details == DETAIL_LIMIT + 1)
                $display("DETAIL further lines left out");
        end
    endtask

    // output rails, on every change
    task automatic check_outputs;
        reg [4:0] rail_t, rail_f;
        integer k;
        begin
            rail_t = {co_t, s_t};
            rail_f = {co_f, s_f};
            for (k = 0; k < 5; k = k + 1) begin
                if (rail_t[k] === 1'b1 && rail_f[k] === 1'b1) begin
                    if (!was_both[k]) begin
                        both[phase] = both[phase] + 1;
                        detail("both_high", bit_name(k));
                    end
                    was_both[k] = 1'b1;
                end else
                    was_both[k] = 1'b0;

                if (rail_t[k] !== rail_f[k] && (rail_t[k] === 1'b1 || rail_f[k] === 1'b1)
                        && rail_t[k] !== expected[k]) begin
                    if (!was_wrong[k]) begin
                        wrong[phase] = wrong[phase] + 1;
                        detail("wrong_sum", bit_name(k));
                    end
                    was_wrong[k] = 1'b1;
                end else
                    was_wrong[k] = 1'b0;
            end
        end
    endtask

    always @(s_t or s_f or co_t or co_f or expected)
        if (running)
            check_outputs;

    // timing of the carry chain and the matched delay
    always @(dut.sum or dut.sum_n or dut.c or dut.c_n)
        last_cpl = $realtime;

    always @(posedge dut.go)
        if (running && phase == VALID && go_rise < 0.0)
            go_rise = $realtime;

    always @(posedge dut.in_done[7])
        done_rise = $realtime;

    always @(negedge dut.in_done[7])
        done_fall = $realtime;

    always @(posedge dut.go)
        if (running && $realtime - done_rise < delay_rise)
            delay_rise = $realtime - done_rise;

    always @(negedge dut.go)
        if (running && $realtime - done_fall < delay_fall)
            delay_fall = $realtime - done_fall;

    // edges of one word run, for a check by hand against the SDF
    task automatic trace(input string net, input value);
        if (tracing)
            $display("TRACE %s %s %0.1f", net, value ? "rise" : "fall", $realtime * 1000.0);
    endtask

    always @(ci_t) trace("ci_t", ci_t);
    always @(dut.sum[0]) trace("sum0", dut.sum[0]);
    always @(dut.sum_n[0]) trace("sum_n0", dut.sum_n[0]);
    always @(dut.in_done[7]) trace("in_done7", dut.in_done[7]);
    always @(dut.go) trace("go", dut.go);
    always @(dut.en_t[0]) trace("en_t0", dut.en_t[0]);
    always @(dut.en_f[0]) trace("en_f0", dut.en_f[0]);
    always @(s_t[0]) trace("s_t0", s_t[0]);
    always @(s_f[0]) trace("s_f0", s_f[0]);

    // inputs: 2k is a[k], 2k+1 is b[k], 8 is ci
    task automatic drive(input integer index, input valid);
        reg value;
        begin
            value = index == 8 ? word[8] : index % 2 ? word[4 + index / 2] : word[index / 2];
            if (index == 8) begin
                ci_t = valid & value;
                ci_f = valid & !value;
            end else if (index % 2) begin
                b_t[index / 2] = valid & value;
                b_f[index / 2] = valid & !value;
            end else begin
                a_t[index / 2] = valid & value;
                a_f[index / 2] = valid & !value;
            end
        end
    endtask

    function automatic [31:0] next_random(input [31:0] state);
        reg [31:0] r;
        begin
            r = state ^ (state << 13);
            r = r ^ (r >> 17);
            next_random = r ^ (r << 5);
        end
    endfunction

    task automatic arrange;
        integer n, pick, swap;
        begin
            for (n = 0; n < 9; n = n + 1)
                case (order)
                    0: arrival[n] = n;
                    1: arrival[n] = 8 - n;
                    2: arrival[n] = n < 4 ? 2 * n : n < 8 ? 2 * (n - 4) + 1 : 8;
                    default: arrival[n] = n;
                endcase
            if (order == 3)
                for (n = 8; n > 0; n = n - 1) begin
                    random = next_random(random);
                    pick = random % (n + 1);
                    swap = arrival[n];
                    arrival[n] = arrival[pick];
                    arrival[pick] = swap;
                end
        end
    endtask

    task automatic wait_ack(input level, output reg timed_out);
        begin
            timed_out = 1'b0;
            fork : waiting
                begin
                    wait (ack === level);
                    disable waiting;
                end
                begin
                    #(TIMEOUT);
                    timed_out = 1'b1;
                    disable waiting;
                end
            join
        end
    endtask

    task automatic check_bank;
        reg [4:0] sum;
        begin
            sum = x + y + z;
            if ({mco, ms} !== sum) begin
                bank_wrong = bank_wrong + 1;
                detail("bank_sum", "mirror");
            end
            if ({pco, ps} !== sum) begin
                bank_wrong = bank_wrong + 1;
                detail("bank_sum", "pt12");
            end
        end
    endtask

    task automatic run_word;
        integer n;
        reg timed_out;
        begin
            arrange;
            tracing = word == TRACE_WORD && order == TRACE_ORDER;
            phase = VALID;
            phase_start = $realtime;
            go_rise = -1.0;
            expected = word[3:0] + word[7:4] + word[8];
            x = word[3:0];
            y = word[7:4];
            z = word[8];

            // valid phase, all rails together in the first order
            for (n = 0; n < 9; n = n + 1) begin
                drive(arrival[n], 1'b1);
                if (order != 0 && n < 8)
                    #(GAP);
            end
            wait_ack(1'b1, timed_out);
            if (timed_out) begin
                timeout[VALID] = timeout[VALID] + 1;
                detail("timeout", "ack");
            end
            if ($realtime < phase_start + BANK_SETTLE)
                #(phase_start + BANK_SETTLE - $realtime);
            check_bank;
            if (go_rise >= 0.0 && go_rise - last_cpl < margin) begin
                margin = go_rise - last_cpl;
                margin_word = word;
                margin_order = order;
            end

            // return phase, one bit at a time
            phase = RETURN;
            for (n = 0; n < 9; n = n + 1) begin
                drive(arrival[n], 1'b0);
                if (n < 8)
                    #(GAP);
            end
            wait_ack(1'b0, timed_out);
            if (timed_out) begin
                timeout[RETURN] = timeout[RETURN] + 1;
                detail("timeout", "ack");
            end
            words = words + 1;
            tracing = 0;
        end
    endtask

    function automatic string figure(input real value, input real none);
        if (value == none)
            figure = "none";
        else
            figure = $sformatf("%0.1f", value * 1000.0);
    endfunction

    initial begin
        {a_t, a_f, b_t, b_f, ci_t, ci_f, x, y, z} = 0;
        rst_n = 1'b0;
        running = 0;
        tracing = 0;
        phase = VALID;
        word = 0;
        order = 0;
        expected = 0;
        random = SEED;
        words = 0;
        wrong[VALID] = 0;
        wrong[RETURN] = 0;
        both[VALID] = 0;
        both[RETURN] = 0;
        timeout[VALID] = 0;
        timeout[RETURN] = 0;
        bank_wrong = 0;
        details = 0;
        was_wrong = 0;
        was_both = 0;
        last_cpl = 0.0;
        done_rise = 0.0;
        done_fall = 0.0;
        margin = 1.0e9;
        delay_rise = 1.0e9;
        delay_fall = 1.0e9;
        margin_word = -1;
        margin_order = -1;

        #(RESET_TIME);
        rst_n = 1'b1;
        #(RESET_TIME);
        running = 1;

        for (order = 0; order < ORDERS; order = order + 1)
            for (word = 0; word < 512; word = word + 1)
                run_word;
        running = 0;

        if (margin_word >= 0)
            $display("MARGIN word=%0d order=%s margin_ps=%0.1f", margin_word, order_name(margin_order),
                     margin * 1000.0);
        $display("SUMMARY words=%0d wrong_valid=%0d wrong_return=%0d both_valid=%0d both_return=%0d timeout_valid=%0d timeout_return=%0d bank_wrong=%0d margin_ps=%s delay_rise_ps=%s delay_fall_ps=%s",
                 words, wrong[VALID], wrong[RETURN], both[VALID], both[RETURN], timeout[VALID], timeout[RETURN],
                 bank_wrong, figure(margin, 1.0e9), figure(delay_rise, 1.0e9), figure(delay_fall, 1.0e9));
        $finish;
    end

endmodule
