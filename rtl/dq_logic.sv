// Logic of one DQ lane: serialiser stages, read FIFO, training sequencer,
// PRBS checker, registers and the shared LMS counter
module dq_logic (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic        tx_clk,
    input  logic        rx_clk,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    input  logic [7:0]  tx_word,
    output logic [7:0]  rd_word,
    output logic        rd_valid,
    output logic        trained,
    output logic        busy,
    output logic        flag,
    output logic [3:0]  step,

    output logic [3:0]  tx_nibble,
    output logic        oe,
    output logic        odt,
    output logic [4:0]  pu_code,
    output logic [4:0]  pd_code,
    output logic        zq_en,
    output logic        zq_sel_pu,
    output logic        zq_strobe,
    input  logic        zq_cmp,
    output logic        vref_en,
    output logic [63:0] tap_on_r,
    output logic [63:0] tap_off_r,
    output logic [7:0]  bank_on_r,
    output logic [7:0]  bank_off_r,
    output logic [63:0] tap_on_f,
    output logic [63:0] tap_off_f,
    output logic [7:0]  bank_on_f,
    output logic [7:0]  bank_off_f,
    output logic        dqs_en,
    output logic [1:0]  coarse,
    output logic [4:0]  fine,
    output logic        rx_clk_en,
    output logic        div_rst_n,
    output logic        marker_req,
    input  logic [3:0]  rx_nibble
);

    logic        wclk_rst_n;
    logic        tx_rst_n;
    logic        rx_rst_n;
    logic        rx_path_rst_n;
    logic        fifo_clear;

    logic        start;
    logic [6:0]  step_enable;
    logic        idle_request;
    logic        write_enable;
    logic [15:0] idle_settle;

    logic [5:0]  tap_r;
    logic [5:0]  tap_f;
    logic [6:0]  setting;
    logic [2:0]  slip;

    logic        pd_we;
    logic [4:0]  pd_value;
    logic        pu_we;
    logic [4:0]  pu_value;
    logic        tap_r_we;
    logic [5:0]  tap_r_value;
    logic        tap_f_we;
    logic [5:0]  tap_f_value;
    logic        setting_we;
    logic [6:0]  setting_value;
    logic        slip_we;
    logic [2:0]  slip_value;

    logic        counter_load;
    logic [5:0]  counter_load_value;
    logic [5:0]  counter_load_top;
    logic        counter_step;
    logic        counter_up;
    logic [5:0]  counter_value;
    logic [5:0]  counter_next;
    logic [2:0]  counter_owner;

    logic [7:0]  des_word;
    logic        des_word_valid;
    logic        des_word_strobe;
    logic        overflow;
    logic        overflow_wclk;
    logic        rx_running;
    logic        zq_decision;

    logic        idle;
    logic        rise_parity;
    logic        flags_clear;
    logic [7:0]  timeout_set;
    logic [8:0]  fault_set;
    logic [15:0] cold_wclk;
    logic [15:0] idle_exit_wclk;
    logic [6:0]  window_left;
    logic [6:0]  window_right;
    logic [15:0] step_wclk;

    // Resets, one per clock domain. The rx_clk resets are taken from wclk flops
    // (the word clock's reset, and the FIFO clear, which is set while that
    // reset is low), so they assert as soon as rst_n falls and also see an
    // edge in simulation while rx_clk is stopped.
    reset_sync wclk_reset (.clk(wclk), .rst_n_in(rst_n), .rst_n_out(wclk_rst_n));
    reset_sync tx_reset (.clk(tx_clk), .rst_n_in(rst_n), .rst_n_out(tx_rst_n));
    reset_sync rx_reset (.clk(rx_clk), .rst_n_in(wclk_rst_n), .rst_n_out(rx_rst_n));
    reset_sync rx_path_reset (.clk(rx_clk), .rst_n_in(!fifo_clear), .rst_n_out(rx_path_rst_n));

    // single bits into wclk
    sync_bit zq_sync (.clk(wclk), .rst_n(wclk_rst_n), .d(zq_cmp), .q(zq_decision));
    sync_bit running_sync (.clk(wclk), .rst_n(wclk_rst_n), .d(rx_path_rst_n), .q(rx_running));
    sync_bit overflow_sync (.clk(wclk), .rst_n(wclk_rst_n), .d(overflow), .q(overflow_wclk));

    assign fine = setting[4:0];

    regs registers (
        .wclk          (wclk),
        .rst_n         (wclk_rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .start         (start),
        .step_enable   (step_enable),
        .idle_request  (idle_request),
        .write_enable  (write_enable),
        .idle_settle   (idle_settle),
        .busy          (busy),
        .pd_we         (pd_we),
        .pd_value      (pd_value),
        .pu_we         (pu_we),
        .pu_value      (pu_value),
        .tap_r_we      (tap_r_we),
        .tap_r_value   (tap_r_value),
        .tap_f_we      (tap_f_we),
        .tap_f_value   (tap_f_value),
        .setting_we    (setting_we),
        .setting_value (setting_value),
        .slip_we       (slip_we),
        .slip_value    (slip_value),
        .trained       (trained),
        .idle          (idle),
        .step          (step),
        .rise_parity   (rise_parity),
        .rx_running    (rx_running),
        .overflow      (overflow_wclk),
        .flags_clear   (flags_clear),
        .timeout_set   (timeout_set),
        .fault_set     (fault_set),
        .cold_wclk     (cold_wclk),
        .idle_exit_wclk(idle_exit_wclk),
        .counter_value (counter_value),
        .counter_owner (counter_owner),
        .window_left   (window_left),
        .window_right  (window_right),
        .step_wclk     (step_wclk),
        .pd_code       (pd_code),
        .pu_code       (pu_code),
        .tap_r         (tap_r),
        .tap_f         (tap_f),
        .setting       (setting),
        .slip          (slip),
        .flag          (flag),
        .tap_on_r      (tap_on_r),
        .tap_off_r     (tap_off_r),
        .bank_on_r     (bank_on_r),
        .bank_off_r    (bank_off_r),
        .tap_on_f      (tap_on_f),
        .tap_off_f     (tap_off_f),
        .bank_on_f     (bank_on_f),
        .bank_off_f    (bank_off_f)
    );

    sslms counter (
        .clk       (wclk),
        .rst_n     (wclk_rst_n),
        .load      (counter_load),
        .load_value(counter_load_value),
        .load_top  (counter_load_top),
        .step      (counter_step),
        .up        (counter_up),
        .value     (counter_value),
        .top       (),
        .next_value(counter_next)
    );

    seq sequencer (
        .wclk              (wclk),
        .rst_n             (wclk_rst_n),
        .start             (start),
        .step_enable       (step_enable),
        .idle_request      (idle_request),
        .write_enable      (write_enable),
        .idle_settle       (idle_settle),
        .pd_code           (pd_code),
        .pu_code           (pu_code),
        .tap_r             (tap_r),
        .tap_f             (tap_f),
        .setting           (setting),
        .slip              (slip),
        .pd_we             (pd_we),
        .pd_value          (pd_value),
        .pu_we             (pu_we),
        .pu_value          (pu_value),
        .tap_r_we          (tap_r_we),
        .tap_r_value       (tap_r_value),
        .tap_f_we          (tap_f_we),
        .tap_f_value       (tap_f_value),
        .setting_we        (setting_we),
        .setting_value     (setting_value),
        .slip_we           (slip_we),
        .slip_value        (slip_value),
        .counter_load      (counter_load),
        .counter_load_value(counter_load_value),
        .counter_load_top  (counter_load_top),
        .counter_step      (counter_step),
        .counter_up        (counter_up),
        .counter_value     (counter_value),
        .counter_next      (counter_next),
        .counter_owner     (counter_owner),
        .rd_word           (rd_word),
        .rd_valid          (rd_valid),
        .zq_decision       (zq_decision),
        .oe                (oe),
        .odt               (odt),
        .zq_en             (zq_en),
        .zq_sel_pu         (zq_sel_pu),
        .zq_strobe         (zq_strobe),
        .vref_en           (vref_en),
        .dqs_en            (dqs_en),
        .coarse            (coarse),
        .rx_clk_en         (rx_clk_en),
        .div_rst_n         (div_rst_n),
        .fifo_clear        (fifo_clear),
        .marker_req        (marker_req),
        .busy              (busy),
        .trained           (trained),
        .idle              (idle),
        .step              (step),
        .rise_parity       (rise_parity),
        .flags_clear       (flags_clear),
        .timeout_set       (timeout_set),
        .fault_set         (fault_set),
        .cold_wclk         (cold_wclk),
        .idle_exit_wclk    (idle_exit_wclk),
        .window_left       (window_left),
        .window_right      (window_right),
        .step_wclk         (step_wclk)
    );

    des48 deserialiser (
        .wclk         (wclk),
        .wclk_rst_n   (wclk_rst_n),
        .slip         (slip),
        .slip_pending (),
        .rx_clk       (rx_clk),
        .rx_rst_n     (rx_rst_n),
        .rx_path_rst_n(rx_path_rst_n),
        .rx_nibble    (rx_nibble),
        .word         (des_word),
        .word_valid   (des_word_valid),
        .word_strobe  (des_word_strobe)
    );

    rdfifo read_fifo (
        .rx_clk       (rx_clk),
        .rx_path_rst_n(rx_path_rst_n),
        .write_word   (des_word),
        .write_valid  (des_word_valid),
        .write_strobe (des_word_strobe),
        .wclk         (wclk),
        .wclk_rst_n   (wclk_rst_n),
        .clear        (fifo_clear),
        .rd_word      (rd_word),
        .rd_valid     (rd_valid),
        .overflow     (overflow)
    );

    ser84 serialiser (
        .wclk      (wclk),
        .wclk_rst_n(wclk_rst_n),
        .tx_word   (tx_word),
        .tx_clk    (tx_clk),
        .tx_rst_n  (tx_rst_n),
        .tx_nibble (tx_nibble)
    );

endmodule
