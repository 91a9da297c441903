// Known answers for prbs_gen, prbs_chk, sslms and tap_select
`timescale 1ns / 1ps

module modules_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    always #5 clk = !clk;

    // PRBS7 words from 0x7F
    logic       gen_load = 1'b0;
    logic       gen_advance = 1'b0;
    logic [6:0] gen_state;
    logic [7:0] gen_word;
    logic [7:0] gen_late;

    prbs_gen generator (
        .clk(clk), .rst_n(rst_n), .load(gen_load), .seed(7'h7F), .advance(gen_advance),
        .state(gen_state), .word(gen_word), .word_late(gen_late), .next_state()
    );

    // checker fed by the test
    logic [7:0] word = '0;
    logic       valid = 1'b0;
    logic       seed = 1'b0;
    logic       preload = 1'b0;
    logic       locked;
    logic [3:0] errors;
    logic [3:0] errors_late;
    logic       refused;
    logic       seed_error;

    prbs_chk stream_checker (
        .clk(clk), .rst_n(rst_n), .word(word), .valid(valid), .seed(seed), .preload(preload),
        .preload_state(7'h7F), .advance(1'b1), .locked(locked), .state(), .state_after(), .expected(),
        .errors(errors), .errors_late(errors_late), .seed_refused(refused), .seed_error(seed_error)
    );

    // counter
    logic       load = 1'b0;
    logic [5:0] load_value = '0;
    logic [5:0] load_top = '0;
    logic       step = 1'b0;
    logic       up = 1'b0;
    logic [5:0] value;

    sslms counter (
        .clk(clk), .rst_n(rst_n), .load(load), .load_value(load_value), .load_top(load_top),
        .step(step), .up(up), .value(value), .top(), .next_value()
    );

    // selects
    logic [5:0]  code = 6'd34;
    logic [63:0] tap_on, tap_off;
    logic [7:0]  bank_on, bank_off;

    tap_select select (
        .wclk(clk), .rst_n(rst_n), .code(code), .tap_on(tap_on), .tap_off(tap_off),
        .bank_on(bank_on), .bank_off(bank_off)
    );

    // serialiser: wclk words out as nibbles on a clock twice as fast, phase unrelated
    logic       tx_clk = 1'b0;
    logic [7:0] tx_word = '0;
    logic [3:0] tx_nibble;
    initial begin
        #1.3;
        forever #2.5 tx_clk = !tx_clk;
    end

    ser84 serialiser (
        .wclk(clk), .wclk_rst_n(rst_n), .tx_word(tx_word), .tx_clk(tx_clk), .tx_rst_n(rst_n),
        .tx_nibble(tx_nibble)
    );

    always @(posedge clk)
        tx_word <= tx_word + 8'd1;

    logic [3:0] nibbles [0:255];
    int         nibble_count = 0;
    always @(posedge tx_clk)
        if (rst_n && nibble_count < 256) begin
            nibbles[nibble_count] = tx_nibble;
            nibble_count++;
        end

    logic [7:0] stream [0:63];
    int         errors_seen;
    int         late_seen;

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;

        // generator
        @(negedge clk);
        gen_load = 1'b1;
        @(negedge clk);
        gen_load = 1'b0;
        gen_advance = 1'b1;
        for (int i = 0; i < 64; i++) begin
            stream[i] = gen_word;
            $display("prbs_word = %02x", gen_word);
            @(negedge clk);
        end
        gen_advance = 1'b0;

        // all-zero words never lock the checker
        valid = 1'b1;
        word = 8'h00;
        seed = 1'b1;
        @(negedge clk);
        seed = 1'b0;
        errors_seen = 0;
        for (int i = 0; i < 4; i++) begin
            @(negedge clk);
        end
        $display("zero_refused = %0d", refused);
        $display("zero_locked = %0d", locked);

        // seed on a PRBS word, then the stream checks clean
        word = stream[10];
        seed = 1'b1;
        @(negedge clk);
        seed = 1'b0;
        $display("seed_locked = %0d", locked);
        errors_seen = 0;
        for (int i = 11; i < 40; i++) begin
            word = stream[i];
            #1 errors_seen += errors;
            @(negedge clk);
        end
        $display("stream_errors = %0d", errors_seen);

        // the same stream one bit later matches only the late comparison
        errors_seen = 0;
        late_seen = 0;
        for (int i = 40; i < 48; i++) begin
            word = {stream[i + 1][0], stream[i][7:1]};
            #1 late_seen += errors_late;
            errors_seen += errors;
            @(negedge clk);
        end
        $display("late_errors = %0d", late_seen);
        $display("late_errors_at_shift_0 = %0d", errors_seen);

        // preload 0x7F: the first word is 0x40
        preload = 1'b1;
        @(negedge clk);
        preload = 1'b0;
        word = 8'h40;
        #1 $display("preload_errors = %0d", errors);
        valid = 1'b0;

        // counter saturates at the loaded top and at 0
        load = 1'b1;
        load_value = 6'd30;
        load_top = 6'd31;
        step = 1'b1;
        up = 1'b1;
        @(negedge clk);
        load = 1'b0;
        repeat (3) @(negedge clk);
        $display("counter_top = %0d", value);
        up = 1'b0;
        repeat (40) @(negedge clk);
        $display("counter_bottom = %0d", value);
        step = 1'b0;

        // one clock with no select between two codes
        @(negedge clk);
        $display("select_before = %0d", $clog2(tap_on));
        code = 6'd9;
        @(negedge clk);
        $display("select_gap = %0d", tap_on == 0 && bank_on == 0 && tap_off == '1 && bank_off == '1);
        @(negedge clk);
        $display("select_after = %0d", $clog2(tap_on));
        $display("bank_after = %0d", $clog2(bank_on));

        // serialised words: find the first low nibble of a word, then every pair must count up
        wait (nibble_count == 256);
        begin
            int first;
            int breaks;
            first = -1;
            breaks = 0;
            for (int i = 0; i + 3 < 256; i++)
                if (first < 0 && nibbles[i] != 0 && {nibbles[i + 3], nibbles[i + 2]} == {nibbles[i + 1], nibbles[i]} + 8'd1)
                    first = i;
            for (int i = first; i + 3 < 256; i += 2)
                if ({nibbles[i + 3], nibbles[i + 2]} != {nibbles[i + 1], nibbles[i]} + 8'd1)
                    breaks++;
            $display("serial_start = %0d", first);
            $display("serial_breaks = %0d", breaks);
        end
        $finish;
    end

endmodule
