// Closed-loop bench of dq_logic on a behavioural lane
//
// A simple DRAM, strobe path, slicer pair and ZQ comparator stand in for the
// link model so that the sequencer's loops can be exercised in Icarus alone.
// The strobe path samples bit e + floor(D / UI) on edge e, where D grows with
// the setting, and a decision within a fail zone of a bit edge is random.
// Each bit has a level in tap codes (inner levels after a change of value),
// and a slicer decides one when the level plus its offset and some noise
// lies above its tap. Plusargs choose the case; the bench prints
// "name = value" lines and "FAIL" lines for every check that fails.
`timescale 1ps / 1ps

module lane_tb;

    localparam int UI      = 833;
    localparam int WCLK    = 8 * UI;
    localparam int TXCLK   = 4 * UI;
    localparam int LAG     = 12;
    localparam int BUFFER  = 8192;

    // case parameters
    int seed            = 1;
    int path_ps         = 816;
    int fine_ps         = 17;
    int coarse_ps       = 420;
    int fail_low_ps     = 40;
    int fail_high_ps    = 40;
    int offset_r_milli  = 1500;
    int offset_f_milli  = -2000;
    int noise_milli     = 2500;
    int upper_inner     = 52;
    int upper_outer     = 60;
    int lower_inner     = 14;
    int lower_outer     = 6;
    int pd_target       = 11;
    int pu_target       = 20;
    int flip_percent    = 0;
    int zq_open         = 0;
    int zq_open_after   = 0;
    int clear_flags     = 0;
    int dead            = 0;
    int dram_phase      = 0;
    int marker_latency  = 3;
    int idle_cycles     = 0;
    int idle_settle     = 8;
    int invalid_wclk    = 6;
    int held            = 0;
    int held_setting    = 0;
    int held_slip       = 0;
    int steps           = 8'hFE;
    int max_wclk        = 12000;
    int div_phase_fixed = -1;
    int again           = 0;

    // DUT ports
    logic        wclk = 0;
    logic        tx_clk = 0;
    logic        rx_base = 0;
    logic        rx_clk;
    logic        rst_n = 0;
    logic [3:0]  reg_addr = 0;
    logic [15:0] reg_wdata = 0;
    logic        reg_we = 0;
    logic [15:0] reg_rdata;
    logic [7:0]  tx_word = 0;
    logic [7:0]  rd_word;
    logic        rd_valid;
    logic        trained;
    logic        busy;
    logic        flag;
    logic [3:0]  step;
    logic [3:0]  tx_nibble;
    logic        oe, odt;
    logic [4:0]  pu_code, pd_code;
    logic        zq_en, zq_sel_pu, zq_strobe;
    logic        zq_cmp = 0;
    logic        vref_en;
    logic [63:0] tap_on_r, tap_off_r, tap_on_f, tap_off_f;
    logic [7:0]  bank_on_r, bank_off_r, bank_on_f, bank_off_f;
    logic        dqs_en;
    logic [1:0]  coarse;
    logic [4:0]  fine;
    logic        rx_clk_en, div_rst_n, marker_req;
    logic [3:0]  rx_nibble = 0;

    dq_logic dut (.*);

    always #(WCLK / 2) wclk = !wclk;
    always #(TXCLK / 2) tx_clk = !tx_clk;
    always #(TXCLK / 2) rx_base = !rx_base;

    // strobe clock, gated glitch-free and restarted in a random div2 phase
    logic rx_running = 0;
    int   next_edge;
    int   failures = 0;
    assign rx_clk = rx_base && rx_running;

    always @(negedge rx_base) begin
        if (rx_clk_en && div_rst_n && !rx_running) begin
            int phase;
            phase = (div_phase_fixed >= 0) ? div_phase_fixed : $urandom % 4;
            next_edge = $time / UI - LAG + phase;
            rx_running <= 1;
        end else if (!(rx_clk_en && div_rst_n)) begin
            rx_running <= 0;
        end
    end

    // DRAM: PRBS7 from 0x7F, the marker word on request
    logic [BUFFER - 1:0] bits;
    logic [7:0]  dram_words [0:4095];
    int          dram_word_count = 0;
    int          bit_index = 0;
    logic [6:0]  dram_state = 7'h7F;
    logic [7:0]  dram_word;
    logic        dram_marker = 0;
    logic [15:0] request_history = 0;
    int          invalid_until = 0;

    task automatic prbs_word(inout logic [6:0] state, output logic [7:0] word);
        for (int i = 0; i < 8; i++) begin
            word[i] = state[6] ^ state[5];
            state = {state[5:0], word[i]};
        end
    endtask

    initial begin
        #1;
        forever begin
            if ((bit_index - dram_phase) % 8 == 0) begin
                logic requested;
                request_history = {request_history[14:0], marker_req};
                requested = request_history[marker_latency];
                if (requested) begin
                    dram_word = 8'h01;
                    dram_marker = 1;
                end else begin
                    if (dram_marker)
                        dram_state = 7'h7F;
                    dram_marker = 0;
                    prbs_word(dram_state, dram_word);
                end
                dram_words[dram_word_count % 4096] = dram_word;
                dram_word_count++;
            end
            bits[bit_index % BUFFER] = dram_word[(bit_index - dram_phase) % 8];
            bit_index++;
            #(UI);
        end
    end

    // tap decode with the select checks
    int tap_r_seen = 34;
    int tap_f_seen = 34;
    logic [63:0] last_on_r = 0;
    logic [63:0] last_on_f = 0;

    function automatic int check_selects(input logic [63:0] tap_on, input logic [63:0] tap_off,
                                         input logic [7:0] bank_on, input logic [7:0] bank_off,
                                         input logic [63:0] last_on, input int previous, input string name);
        int code;
        code = previous;
        if ($countones(tap_on) > 1 || $countones(bank_on) > 1 || tap_off != ~tap_on || bank_off != ~bank_on) begin
            $display("FAIL %s selects not one-hot or complements wrong at %0t", name, $time);
            failures++;
        end
        if (tap_on != 0 && last_on != 0 && tap_on != last_on) begin
            $display("FAIL %s tap changed without a break at %0t", name, $time);
            failures++;
        end
        if (tap_on != 0) begin
            for (int i = 0; i < 64; i++)
                if (tap_on[i])
                    code = i;
            if (!bank_on[code / 8]) begin
                $display("FAIL %s bank does not match tap at %0t", name, $time);
                failures++;
            end
        end
        return code;
    endfunction

    always @(posedge wclk) begin
        if (rst_n) begin
            tap_r_seen = check_selects(tap_on_r, tap_off_r, bank_on_r, bank_off_r, last_on_r, tap_r_seen, "slicer_r");
            tap_f_seen = check_selects(tap_on_f, tap_off_f, bank_on_f, bank_off_f, last_on_f, tap_f_seen, "slicer_f");
            last_on_r = tap_on_r;
            last_on_f = tap_on_f;
        end
    end

    // slicer decisions
    function automatic logic decide(input int edge_index);
        int delay, sampled, position, level, tap, offset, noise;
        logic value, previous, decision;
        if (dead)
            return 0;
        if ($time < invalid_until)
            return $urandom % 2;
        delay    = path_ps + coarse * coarse_ps + fine * fine_ps;
        sampled  = edge_index + delay / UI;
        position = delay % UI;
        if (position < fail_low_ps || position > UI - fail_high_ps)
            return $urandom % 2;
        value    = bits[sampled % BUFFER];
        previous = bits[(sampled - 1) % BUFFER];
        if (value)
            level = previous ? upper_outer * 1000 : upper_inner * 1000;
        else
            level = previous ? lower_inner * 1000 : lower_outer * 1000;
        tap      = (edge_index % 2 == 0) ? tap_r_seen : tap_f_seen;
        offset   = (edge_index % 2 == 0) ? offset_r_milli : offset_f_milli;
        noise    = int'($urandom % (2 * noise_milli + 1)) - noise_milli;
        decision = level + offset + noise > tap * 1000;
        if (step == 4'd6 && int'($urandom % 100) < flip_percent)
            decision = !decision;
        return decision;
    endfunction

    always @(negedge rx_clk) begin
        logic [3:0] nibble;
        for (int i = 0; i < 4; i++)
            nibble[i] = decide(next_edge + i);
        rx_nibble <= nibble;
        next_edge += 4;
    end

    // ZQ comparator: answer two word clocks after each strobe, garbage before;
    // the resistor can open after a number of pull-down decisions
    int pd_decisions = 0;

    always @(posedge zq_strobe) begin
        logic decision;
        zq_cmp <= $urandom % 2;
        if (!zq_sel_pu)
            pd_decisions++;
        if (zq_open && !zq_sel_pu && pd_decisions > zq_open_after)
            decision = 0;
        else if (!zq_sel_pu)
            decision = pd_code < pd_target;
        else
            decision = pu_code > pu_target;
        if (int'($urandom % 100) < flip_percent)
            decision = !decision;
        #(2 * WCLK - 100);
        zq_cmp <= decision;
    end

    // register access
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge wclk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1;
        @(negedge wclk);
        reg_we = 0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge wclk);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // step clocks
    int step_clocks [0:15];
    int wclk_count = 0;
    int step_changes = 0;
    logic [3:0] previous_step = 0;

    always @(posedge wclk) begin
        wclk_count++;
        step_clocks[step]++;
        if (step != previous_step) begin
            if ($test$plusargs("trace"))
                $display("trace wclk %0d step %0d -> %0d", wclk_count, previous_step, step);
            previous_step = step;
        end
    end

    // words after training must be consecutive DRAM words
    int   checked_words = 0;
    int   word_errors = 0;
    int   expected_index = -1;

    always @(posedge wclk) begin
        if (trained && rd_valid && !busy) begin
            if (expected_index < 0) begin
                for (int back = 1; back < 40; back++)
                    if (dram_words[(dram_word_count - back) % 4096] == rd_word
                        && expected_index < 0)
                        expected_index = dram_word_count - back + 1;
                if (expected_index < 0)
                    word_errors++;
            end else begin
                if (dram_words[expected_index % 4096] != rd_word)
                    word_errors++;
                expected_index++;
            end
            checked_words++;
        end
        if (!trained)
            expected_index = -1;
    end

    // software clears every flag once the strobe sweep starts
    initial begin
        #1;
        if (clear_flags) begin
            wait (step == 4'd4);
            write_register(4'h2, 16'hFFFF);
            write_register(4'h3, 16'hFFFF);
        end
    end

    // case
    logic [15:0] value;
    int cold_wclk, exit_wclk;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("path=%d", path_ps));
        void'($value$plusargs("fine=%d", fine_ps));
        void'($value$plusargs("coarse=%d", coarse_ps));
        void'($value$plusargs("fail_low=%d", fail_low_ps));
        void'($value$plusargs("fail_high=%d", fail_high_ps));
        void'($value$plusargs("offset_r=%d", offset_r_milli));
        void'($value$plusargs("offset_f=%d", offset_f_milli));
        void'($value$plusargs("noise=%d", noise_milli));
        void'($value$plusargs("upper_inner=%d", upper_inner));
        void'($value$plusargs("lower_inner=%d", lower_inner));
        void'($value$plusargs("pd_target=%d", pd_target));
        void'($value$plusargs("pu_target=%d", pu_target));
        void'($value$plusargs("flip=%d", flip_percent));
        void'($value$plusargs("zq_open=%d", zq_open));
        void'($value$plusargs("zq_open_after=%d", zq_open_after));
        void'($value$plusargs("clear_flags=%d", clear_flags));
        void'($value$plusargs("dead=%d", dead));
        void'($value$plusargs("dram_phase=%d", dram_phase));
        void'($value$plusargs("marker_latency=%d", marker_latency));
        void'($value$plusargs("idle=%d", idle_cycles));
        void'($value$plusargs("idle_settle=%d", idle_settle));
        void'($value$plusargs("invalid=%d", invalid_wclk));
        void'($value$plusargs("held=%d", held));
        void'($value$plusargs("held_setting=%d", held_setting));
        void'($value$plusargs("held_slip=%d", held_slip));
        void'($value$plusargs("steps=%h", steps));
        void'($value$plusargs("max_wclk=%d", max_wclk));
        void'($value$plusargs("div_phase=%d", div_phase_fixed));
        void'($value$plusargs("again=%d", again));
        void'($urandom(seed));
        for (int i = 0; i < 16; i++)
            step_clocks[i] = 0;

        repeat (5) @(posedge wclk);
        rst_n = 1;
        repeat (5) @(posedge wclk);

        if (held) begin
            write_register(4'h4, {3'd0, 5'(pu_target), 3'd0, 5'(pd_target)});
            write_register(4'h5, {2'd0, 6'd31, 2'd0, 6'd34});
            write_register(4'h6, {5'd0, 3'(held_slip), 1'b0, 7'(held_setting)});
        end
        write_register(4'h0, 16'(steps) | 16'h0001);

        fork
            begin
                @(posedge trained);
            end
            begin
                repeat (4) @(posedge wclk);
                wait (!busy);
            end
            begin
                repeat (max_wclk) @(posedge wclk);
            end
        join_any
        disable fork;
        wait (!busy || wclk_count > max_wclk);
        repeat (40) @(posedge wclk);

        read_register(4'h8, value);
        cold_wclk = value;
        $display("cold_training_wclk = %0d", cold_wclk);
        for (int i = 1; i <= 8; i++)
            $display("step_%0d_wclk = %0d", i, step_clocks[i]);
        read_register(4'h4, value);
        $display("pd_code = %0d", value[4:0]);
        $display("pu_code = %0d", value[12:8]);
        read_register(4'h5, value);
        $display("tap_r = %0d", value[5:0]);
        $display("tap_f = %0d", value[13:8]);
        read_register(4'h6, value);
        $display("setting = %0d", value[6:0]);
        $display("slip = %0d", value[10:8]);
        read_register(4'hB, value);
        $display("window_left = %0d", value[6:0]);
        $display("window_right = %0d", value[14:8]);
        read_register(4'h2, value);
        $display("timeouts = 0x%0h", value);
        read_register(4'h3, value);
        $display("faults = 0x%0h", value);
        read_register(4'h1, value);
        $display("trained = %0d", value[1]);
        $display("words_checked = %0d", checked_words);
        $display("word_errors = %0d", word_errors);

        if (again) begin
            write_register(4'h0, 16'(steps) | 16'h0001);
            repeat (4) @(posedge wclk);
            wait (!busy);
            repeat (40) @(posedge wclk);
            read_register(4'h8, value);
            $display("again_cold_training_wclk = %0d", value);
            read_register(4'h5, value);
            $display("again_tap_r = %0d", value[5:0]);
            $display("again_tap_f = %0d", value[13:8]);
            read_register(4'h2, value);
            $display("again_timeouts = 0x%0h", value);
            read_register(4'h3, value);
            $display("again_faults = 0x%0h", value);
            read_register(4'h1, value);
            $display("again_trained = %0d", value[1]);
        end

        if (idle_cycles > 0 && trained) begin
            write_register(4'h7, 16'(idle_settle));
            write_register(4'h0, 16'(steps) | 16'h0100);
            repeat (idle_cycles) @(posedge wclk);
            invalid_until = $time + invalid_wclk * WCLK;
            checked_words = 0;
            word_errors = 0;
            write_register(4'h0, 16'(steps));
            repeat (200) @(posedge wclk);
            read_register(4'h9, value);
            exit_wclk = value;
            $display("idle_exit_wclk = %0d", exit_wclk);
            read_register(4'h1, value);
            $display("trained_after_exit = %0d", value[1]);
            read_register(4'h2, value);
            $display("timeouts_after_exit = 0x%0h", value);
            read_register(4'h3, value);
            $display("faults_after_exit = 0x%0h", value);
            $display("words_checked_after_exit = %0d", checked_words);
            $display("word_errors_after_exit = %0d", word_errors);
        end
        $display("select_failures = %0d", failures);
        $finish;
    end

endmodule

module lane_trace;
    always @(posedge lane_tb.wclk) begin
        if ($test$plusargs("measure") && lane_tb.dut.sequencer.state == lane_tb.dut.sequencer.S_M_END)
            $display("measure setting %0d lock_err %0d shift0 %0d shift1 %0d compare %0d",
                     lane_tb.dut.sequencer.measure_target, lane_tb.dut.sequencer.error_lock,
                     lane_tb.dut.sequencer.error_shift0, lane_tb.dut.sequencer.error_shift1,
                     lane_tb.dut.sequencer.measure_compare);
        if ($test$plusargs("words") && lane_tb.rd_valid)
            $display("word %0d %02h step %0d state %0d", lane_tb.wclk_count, lane_tb.rd_word, lane_tb.step,
                     lane_tb.dut.sequencer.state);
    end
endmodule
