// Training sequencer with idle entry and exit
//
// One state machine runs the enabled steps in order, each under its own
// time-out, and raises a flag for every fault it meets. Measuring a strobe
// setting, changing the coarse code with the strobe clocks gated, and aligning
// the word on the marker are subroutines shared by several steps. ZQ and both
// taps train through the shared counter, whose moves land in their code
// register one clock later. The strobe gate (rx_clk_en) is open only inside
// the DRAM's read bursts, so that parked strobe pads never clock div2.
module seq (
    input  logic        wclk,
    input  logic        rst_n,

    // controls from regs
    input  logic        start,
    input  logic [6:0]  step_enable,
    input  logic        idle_request,
    input  logic        write_enable,
    input  logic [15:0] idle_settle,

    // codes held in regs
    input  logic [4:0]  pd_code,
    input  logic [4:0]  pu_code,
    input  logic [5:0]  tap_r,
    input  logic [5:0]  tap_f,
    input  logic [6:0]  setting,
    input  logic [2:0]  slip,

    // code writes into regs
    output logic        pd_we,
    output logic [4:0]  pd_value,
    output logic        pu_we,
    output logic [4:0]  pu_value,
    output logic        tap_r_we,
    output logic [5:0]  tap_r_value,
    output logic        tap_f_we,
    output logic [5:0]  tap_f_value,
    output logic        setting_we,
    output logic [6:0]  setting_value,
    output logic        slip_we,
    output logic [2:0]  slip_value,

    // shared counter
    output logic        counter_load,
    output logic [5:0]  counter_load_value,
    output logic [5:0]  counter_load_top,
    output logic        counter_step,
    output logic        counter_up,
    input  logic [5:0]  counter_value,
    input  logic [5:0]  counter_next,
    output logic [2:0]  counter_owner,

    // read words
    input  logic [7:0]  rd_word,
    input  logic        rd_valid,

    // ZQ comparator, already synchronised to wclk
    input  logic        zq_decision,

    // lane controls
    output logic        oe,
    output logic        odt,
    output logic        zq_en,
    output logic        zq_sel_pu,
    output logic        zq_strobe,
    output logic        vref_en,
    output logic        dqs_en,
    output logic [1:0]  coarse,
    output logic        rx_clk_en,
    output logic        div_rst_n,
    output logic        fifo_clear,
    output logic        marker_req,

    // status
    output logic        busy,
    output logic        trained,
    output logic        idle,
    output logic [3:0]  step,
    output logic        rise_parity,
    output logic        flags_clear,
    output logic [7:0]  timeout_set,
    output logic [8:0]  fault_set,
    output logic [15:0] cold_wclk,
    output logic [15:0] idle_exit_wclk,
    output logic [6:0]  window_left,
    output logic [6:0]  window_right,
    output logic [15:0] step_wclk
);

    // step codes, as read in the status register
    localparam logic [3:0] STEP_NONE      = 4'd0;
    localparam logic [3:0] STEP_SETTLE    = 4'd1;
    localparam logic [3:0] STEP_ZQ_PD     = 4'd2;
    localparam logic [3:0] STEP_ZQ_PU     = 4'd3;
    localparam logic [3:0] STEP_SWEEP     = 4'd4;
    localparam logic [3:0] STEP_ALIGN     = 4'd5;
    localparam logic [3:0] STEP_THRESHOLD = 4'd6;
    localparam logic [3:0] STEP_RECENTRE  = 4'd7;
    localparam logic [3:0] STEP_CHECK     = 4'd8;
    localparam logic [3:0] STEP_IDLE      = 4'd9;
    localparam logic [3:0] STEP_IDLE_EXIT = 4'd10;

    // time-out flag bits
    localparam int TIMEOUT_ZQ_PD     = 0;
    localparam int TIMEOUT_ZQ_PU     = 1;
    localparam int TIMEOUT_SWEEP     = 2;
    localparam int TIMEOUT_ALIGN     = 3;
    localparam int TIMEOUT_THRESHOLD = 4;
    localparam int TIMEOUT_RECENTRE  = 5;
    localparam int TIMEOUT_CHECK     = 6;
    localparam int TIMEOUT_IDLE_EXIT = 7;

    // fault flag bits
    localparam int FAULT_ZQ_PD_END    = 0;
    localparam int FAULT_ZQ_PU_END    = 1;
    localparam int FAULT_NO_WINDOW    = 2;
    localparam int FAULT_ALIGN        = 3;
    localparam int FAULT_RAIL_R_UPPER = 4;
    localparam int FAULT_RAIL_R_LOWER = 5;
    localparam int FAULT_RAIL_F_UPPER = 6;
    localparam int FAULT_RAIL_F_LOWER = 7;
    localparam int FAULT_RECENTRE     = 8;

    // counter owners
    localparam logic [2:0] OWNER_NONE  = 3'd0;
    localparam logic [2:0] OWNER_PD    = 3'd1;
    localparam logic [2:0] OWNER_PU    = 3'd2;
    localparam logic [2:0] OWNER_TAP_R = 3'd3;
    localparam logic [2:0] OWNER_TAP_F = 3'd4;

    // step lengths (word clocks or words)
    localparam int SETTLE_WCLK        = 64;
    localparam int ZQ_CODE_TOP        = 31;
    localparam int ZQ_STROBE_WCLK     = 4;
    localparam int ZQ_FIRST_STROBE    = 2;
    localparam int ZQ_WALK            = 16;
    localparam int ZQ_SKIP            = 16;
    localparam int ZQ_WINDOW          = 128;
    localparam int ZQ_VOTE            = 2;
    localparam int SETTING_SETTLE     = 6;
    localparam int SETTING_WORDS      = 16;
    localparam int SWEEP_SETTINGS     = 46;
    localparam int GATE_WCLK          = 6;
    localparam int MARKER_CONFIRM     = 8;
    localparam int TAP_CODE_TOP       = 63;
    localparam int VREF_START_CODE    = 34;
    localparam int PROBE_WAIT         = 10;
    localparam int PROBE_WORDS        = 8;
    localparam int TRACK_SKIP         = 48;
    localparam int TRACK_WINDOW       = 384;
    localparam int TRACK_VOTE         = 4;
    localparam int RAIL_MARGIN        = 2;
    localparam int TAP_SETTLE_WORDS   = 4;
    localparam int RECENTRE_SPAN      = 4;

    // The DRAM drives its strobe while it sees the termination on (the read
    // direction): four words after odt rises, behind a preamble of two words
    // with DQS_t low, and four words after odt falls it stops, followed by a
    // postamble of two words, then it parks the pads. The gate opens four
    // clocks after odt rises and closes six clocks after it falls, which puts
    // each gate edge at least 4 UI inside the preamble or postamble at every
    // word boundary, and at least 4 UI before the first strobe edge.
    localparam int GATE_OPEN_WCLK     = 4;
    localparam int GATE_CLOSE_WCLK    = 6;

    // Time-outs, twice each step's length with a quarter of the decisions
    // flipped. ZQ allows a walk from the reset code to an end of the trim at
    // half speed. The alignment (two trips through the DRAM's marker latency
    // and the read pipeline) and threshold lengths were measured on the
    // behavioural bench, 31 and 1804 clocks.
    localparam int SETTING_WCLK       = SETTING_SETTLE + SETTING_WORDS + 5;
    localparam int ZQ_TIMEOUT         = 2 * ZQ_STROBE_WCLK * (2 * ZQ_WALK + ZQ_SKIP + ZQ_WINDOW + 2);
    localparam int SWEEP_TIMEOUT      = 2 * (SWEEP_SETTINGS * SETTING_WCLK + 12 * GATE_WCLK);
    localparam int ALIGN_WCLK         = 32;
    localparam int ALIGN_TIMEOUT      = 2 * ALIGN_WCLK;
    localparam int THRESHOLD_TIMEOUT  = 3608;
    localparam int RECENTRE_TIMEOUT   = 2 * ((2 * RECENTRE_SPAN + 1) * SETTING_WCLK + ALIGN_WCLK);
    localparam int CHECK_TIMEOUT      = 32;
    localparam int EXIT_MARGIN        = 64;

    localparam logic [7:0] MARKER_WORD = 8'h01;
    localparam logic [6:0] PRBS_SEED   = 7'h7F;
    localparam logic [2:0] VOTE_UP     = 3'(TRACK_VOTE - 1);
    localparam logic [2:0] VOTE_DOWN   = 3'(-(TRACK_VOTE - 1));
    localparam logic [1:0] ZQ_VOTE_UP   = 2'(ZQ_VOTE - 1);
    localparam logic [1:0] ZQ_VOTE_DOWN = 2'(-(ZQ_VOTE - 1));

    typedef enum logic [5:0] {
        S_READY,
        S_SETTLE,
        S_NEXT_STEP,
        S_STEP_END,
        S_ZQ_LOAD,
        S_ZQ_RUN,
        S_ZQ_STORE,
        S_SW_START,
        S_SW_COARSE,
        S_SW_RIGHT,
        S_SW_LEFT_SETUP,
        S_SW_LEFT,
        S_SW_MOVE,
        S_ALIGN_STEP,
        S_TH_PROBE,
        S_TH_PROBE_COUNT,
        S_TH_PRESET,
        S_TH_PRESET_WAIT,
        S_TH_TRACK,
        S_TH_DRAIN,
        S_TH_FINISH,
        S_TH_SETTLE,
        S_RC_START,
        S_RC_NEXT,
        S_RC_EVAL,
        S_CHECK,
        S_WRITE_ENTRY,
        S_WRITE,
        S_READ_DONE,
        S_IDLE_ENTRY,
        S_IDLE_OFF,
        S_IDLE,
        S_EXIT_WAIT,
        S_EXIT_DONE,
        S_M_BEGIN,
        S_M_SETTLE,
        S_M_SEED,
        S_M_COUNT,
        S_M_END,
        S_G0,
        S_G1,
        S_G2,
        S_G3,
        S_G4,
        S_A_REQ,
        S_A_CONFIRM,
        S_A_DROP
    } state_t;

    state_t state;
    state_t measure_return;
    state_t gate_return;
    state_t align_return;

    logic [15:0] step_clock;
    logic [15:0] cold_clock;
    logic        cold_running;
    logic [6:0]  enables;
    logic        powered;
    logic        reading;
    logic        writing;
    logic        returning;
    logic        word_found;
    logic        flagged;

    // register writes, applied by regs one clock later
    logic        write_pd;
    logic [4:0]  write_pd_value;
    logic        write_pu;
    logic [4:0]  write_pu_value;
    logic        write_tap_r;
    logic [5:0]  write_tap_r_value;
    logic        write_tap_f;
    logic [5:0]  write_tap_f_value;
    logic        write_setting;
    logic [6:0]  write_setting_value;
    logic        write_slip;
    logic [2:0]  write_slip_value;
    logic        store_pending;
    logic [2:0]  store_target;

    // ZQ
    logic [10:0] zq_clock;
    logic [4:0]  zq_rose;
    logic        zq_have_first;
    logic        zq_first_up;
    logic        zq_reversed;
    logic [4:0]  zq_skipped;
    logic [6:0]  zq_count;
    logic [11:0] zq_sum;
    logic [1:0]  zq_vote;
    logic        zq_averaging;
    logic        zq_up;
    logic        zq_move;
    logic        zq_update;
    logic [4:0]  zq_mean;
    logic        zq_strobe_next;

    // measure subroutine
    logic [6:0]  measure_target;
    logic        measure_seeded;
    logic        measure_compare;
    logic        measure_pass;
    logic        measure_step;
    logic [4:0]  measure_words;
    logic        error_lock;
    logic        error_shift0;
    logic        error_shift1;
    logic [1:0]  gate_coarse;

    // sweep
    logic        sweep_prev_valid;
    logic        sweep_prev_pass;
    logic [6:0]  sweep_prev;
    logic        run_valid;
    logic [6:0]  run_start;
    logic [6:0]  run_outer;
    logic        run_outer_pass;
    logic [6:0]  left_outer;
    logic        left_outer_pass;
    logic [6:0]  left_edge;
    logic [6:0]  right_edge;
    logic        right_outer_pass;
    logic [6:0]  fine_last;
    logic        fine_prev_pass;
    logic        fine_reference;
    logic        candidate_valid;
    logic [6:0]  candidate;
    logic [6:0]  sweep_next;
    logic        sweep_same;
    logic        coarse_boundary;
    logic        coarse_window;
    logic [6:0]  sweep_middle;
    logic        left_found;
    logic [3:0]  following;

    // alignment subroutine
    logic [2:0]  align_skip;
    logic        marker_seen;
    logic [7:0]  marker_word;
    logic [3:0]  confirm_count;
    logic        one_hot;
    logic [2:0]  one_position;

    // threshold
    logic        level_lower;
    logic [4:0]  probe_count;
    logic [6:0]  ones_even;
    logic [6:0]  ones_odd;
    logic [6:0]  ones_even_next;
    logic [6:0]  ones_odd_next;
    logic [7:0]  even_mask;
    logic        previous_expected;
    logic        turn_f;
    logic        pending_r;
    logic        pending_r_bit;
    logic        pending_f;
    logic        pending_f_bit;
    logic [8:0]  track_r_count;
    logic [8:0]  track_f_count;
    logic [14:0] sum_r_upper;
    logic [14:0] sum_r_lower;
    logic [14:0] sum_f_upper;
    logic [14:0] sum_f_lower;
    logic [2:0]  settle_words;
    logic        found_r;
    logic        found_f;
    logic [2:0]  position_r;
    logic [2:0]  position_f;
    logic        now_r;
    logic        now_r_bit;
    logic        now_f;
    logic        now_f_bit;
    logic        serve_r;
    logic        serve_f;
    logic        done_r;
    logic        done_f;
    logic [5:0]  midpoint_r;
    logic [5:0]  midpoint_f;
    logic [2:0]  vote_r;
    logic [2:0]  vote_f;
    logic        move_r;
    logic        move_f;
    logic        search_valid;
    logic        search_lower;
    logic        search_r;
    logic        search_r_bit;
    logic        search_f;
    logic        search_f_bit;
    logic        sum_add;
    logic        sum_add_f;
    logic        sum_add_lower;

    // re-centre
    logic [6:0]  recentre_centre;
    logic [4:0]  recentre_last;
    logic [8:0]  recentre_pass;
    logic [6:0]  recentre_choice;

    // checkers
    logic        lock_seed;
    logic        lock_preload;
    logic        lock_locked;
    logic [6:0]  lock_state_after;
    logic [7:0]  lock_expected;
    logic [3:0]  lock_errors;
    logic        lock_refused;
    logic        lock_seed_error;
    logic        carry_preload;
    logic [3:0]  carry_errors;
    logic [3:0]  carry_errors_late;

    // helpers

    function automatic logic [3:0] popcount(input logic [7:0] value);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + {3'b000, value[i]};
        return count;
    endfunction

    // Newest position of a conditioned bit for one slicer: the expected bit
    // equals want, the bit before it does not, and the position is one of the
    // slicer's own edges.
    function automatic logic [3:0] conditioned(input logic [7:0] expected, input logic previous,
                                               input logic want, input logic [7:0] mask);
        logic [3:0] result;
        logic       prior;
        result = '0;
        prior = previous;
        for (int i = 0; i < 8; i++) begin
            if (mask[i] && expected[i] == want && prior != want)
                result = {1'b1, 3'(i)};
            prior = expected[i];
        end
        return result;
    endfunction

    function automatic logic [3:0] next_enabled(input logic [3:0] current, input logic [6:0] enabled);
        logic [3:0] result;
        result = STEP_NONE;
        for (int i = 6; i >= 0; i--)
            if (enabled[i] && 4'(i + 2) > current)
                result = 4'(i + 2);
        return result;
    endfunction

    function automatic logic [15:0] step_limit(input logic [3:0] code, input logic [15:0] settle);
        logic [16:0] exit_limit;
        exit_limit = 17'(settle) + 17'(EXIT_MARGIN);
        case (code)
            STEP_ZQ_PD, STEP_ZQ_PU: return 16'(ZQ_TIMEOUT);
            STEP_SWEEP:             return 16'(SWEEP_TIMEOUT);
            STEP_ALIGN:             return 16'(ALIGN_TIMEOUT);
            STEP_THRESHOLD:         return 16'(THRESHOLD_TIMEOUT);
            STEP_RECENTRE:          return 16'(RECENTRE_TIMEOUT);
            STEP_CHECK:             return 16'(CHECK_TIMEOUT);
            STEP_IDLE_EXIT:         return exit_limit[16] ? 16'hFFFF : exit_limit[15:0];
            default:                return 16'hFFFF;
        endcase
    endfunction

    // checkers

    assign lock_seed    = state == S_M_SEED && measure_seeded;
    assign lock_preload = state == S_A_CONFIRM
                       || (state == S_A_DROP && !(rd_valid && rd_word != MARKER_WORD));
    assign carry_preload = state == S_M_END;

    prbs_chk lock_checker (
        .clk          (wclk),
        .rst_n        (rst_n),
        .word         (rd_word),
        .valid        (rd_valid),
        .seed         (lock_seed),
        .preload      (lock_preload),
        .preload_state(PRBS_SEED),
        .advance      (1'b1),
        .locked       (lock_locked),
        .state        (),
        .state_after  (lock_state_after),
        .expected     (lock_expected),
        .errors       (lock_errors),
        .errors_late  (),
        .seed_refused (lock_refused),
        .seed_error   (lock_seed_error)
    );

    // The carry checker takes over the lock checker's stream at the end of
    // each setting and runs on into the next one, where it tells an
    // unchanged stream from a one-bit step.
    prbs_chk carry_checker (
        .clk          (wclk),
        .rst_n        (rst_n),
        .word         (rd_word),
        .valid        (rd_valid),
        .seed         (1'b0),
        .preload      (carry_preload),
        .preload_state(lock_state_after),
        .advance      (1'b1),
        .locked       (),
        .state        (),
        .state_after  (),
        .expected     (),
        .errors       (carry_errors),
        .errors_late  (carry_errors_late),
        .seed_refused (),
        .seed_error   ()
    );

    // register write ports

    assign pd_we          = write_pd || (store_pending && store_target == OWNER_PD);
    assign pd_value       = write_pd ? write_pd_value : counter_value[4:0];
    assign pu_we          = write_pu || (store_pending && store_target == OWNER_PU);
    assign pu_value       = write_pu ? write_pu_value : counter_value[4:0];
    assign tap_r_we       = write_tap_r || (store_pending && store_target == OWNER_TAP_R);
    assign tap_r_value    = write_tap_r ? write_tap_r_value : counter_value;
    assign tap_f_we       = write_tap_f || (store_pending && store_target == OWNER_TAP_F);
    assign tap_f_value    = write_tap_f ? write_tap_f_value : counter_value;
    assign setting_we     = write_setting;
    assign setting_value  = write_setting_value;
    assign slip_we        = write_slip;
    assign slip_value     = write_slip_value;

    // ZQ decisions: 1 means the replica is above its target, so pd_code counts up and pu_code down

    assign zq_up        = (step == STEP_ZQ_PU) ? !zq_decision : zq_decision;
    assign zq_update    = state == S_ZQ_RUN && zq_rose[4];
    assign zq_averaging = zq_reversed && zq_skipped == 5'(ZQ_SKIP);
    assign zq_mean      = 5'((zq_sum + 12'(ZQ_WINDOW / 2)) >> $clog2(ZQ_WINDOW));

    // In the averaging window the code moves only after two more decisions
    // of one sign than of the other, which keeps a quarter of flipped
    // decisions from walking the mean off by more than a code.
    assign zq_move = !zq_averaging || zq_vote == (zq_up ? ZQ_VOTE_UP : ZQ_VOTE_DOWN);

    assign zq_strobe_next = state == S_ZQ_RUN && zq_clock >= ZQ_FIRST_STROBE
                         && ((zq_clock - ZQ_FIRST_STROBE) % ZQ_STROBE_WCLK) < 2;

    // sweep bookkeeping for the coarse pass

    always_comb begin
        sweep_next = measure_target + 7'd4;
        if (measure_target[4:0] == 5'd31)
            sweep_next = measure_target + 7'd1;
        else if (measure_target[4:0] == 5'd28)
            sweep_next = measure_target + 7'd3;
    end

    // The first setting of a coarse value samples earlier than the last one of
    // the value before and can land in a crossing, and the coarse change can
    // add or drop a strobe edge. A boundary therefore needs the previous
    // setting and this one in the same coarse value.
    assign sweep_same      = sweep_prev[6:5] == measure_target[6:5];
    assign coarse_boundary = sweep_prev_valid && sweep_same && (!sweep_prev_pass || !measure_pass || measure_step);
    assign coarse_window   = run_valid && sweep_prev_pass && sweep_same && (!measure_pass || measure_step);
    assign sweep_middle    = 7'((8'(left_edge) + 8'(right_edge) + 8'd1) >> 1);
    assign left_found      = !fine_reference && measure_pass && (!fine_prev_pass || measure_step);
    assign following       = next_enabled(step, enables);

    // alignment

    always_comb begin
        one_hot      = popcount(rd_word) == 4'd1;
        one_position = '0;
        for (int i = 0; i < 8; i++)
            if (rd_word[i])
                one_position = 3'(i);
    end

    // threshold tracking

    assign even_mask = slip[0] ? 8'hAA : 8'h55;

    always_comb begin
        logic [7:0] mask_r;
        logic [3:0] result_r;
        logic [3:0] result_f;
        mask_r   = rise_parity ? ~even_mask : even_mask;
        result_r = conditioned(lock_expected, previous_expected, !level_lower, mask_r);
        result_f = conditioned(lock_expected, previous_expected, !level_lower, ~mask_r);
        found_r    = result_r[3];
        position_r = result_r[2:0];
        found_f    = result_f[3];
        position_f = result_f[2:0];
    end

    assign ones_even_next = ones_even + 7'(popcount(rd_word & even_mask));
    assign ones_odd_next  = ones_odd + 7'(popcount(rd_word & ~even_mask));

    assign done_r    = track_r_count == 9'(TRACK_SKIP + TRACK_WINDOW);
    assign done_f    = track_f_count == 9'(TRACK_SKIP + TRACK_WINDOW);
    // The search of each word is registered with its track and bits, and the
    // served slicer is chosen from that copy one clock later. Serving from the
    // live word while stepping with the copy would move one slicer's tap on the
    // other's decision.
    assign now_r     = search_r || pending_r;
    assign now_r_bit = search_r ? search_r_bit : pending_r_bit;
    assign now_f     = search_f || pending_f;
    assign now_f_bit = search_f ? search_f_bit : pending_f_bit;

    // In the averaging window a tap moves only when four more decisions of
    // one sign than of the other have come in. A tap that moved on every
    // decision followed the pattern of the conditioned levels through the
    // loop delay and settled up to a code below the upper level's median.
    assign move_r = track_r_count < 9'(TRACK_SKIP) || vote_r == (now_r_bit ? VOTE_UP : VOTE_DOWN);
    assign move_f = track_f_count < 9'(TRACK_SKIP) || vote_f == (now_f_bit ? VOTE_UP : VOTE_DOWN);

    // The slicer whose turn it is takes the clock; if it has no conditioned
    // bit waiting, the other slicer does, so that few clocks go unused.
    always_comb begin
        serve_r = 1'b0;
        serve_f = 1'b0;
        if (state == S_TH_TRACK && search_valid) begin
            if (!turn_f && now_r && !done_r)
                serve_r = 1'b1;
            else if (turn_f && now_f && !done_f)
                serve_f = 1'b1;
            else if (now_r && !done_r)
                serve_r = 1'b1;
            else if (now_f && !done_f)
                serve_f = 1'b1;
        end
    end

    // Rounded midpoint of the two track means, (sum + 384) / 768, as a divide
    // by 256 and then by 3 (times 171, over 512). Both steps floor, and the
    // result is exact over the whole range of the sums.
    always_comb begin
        logic [16:0] total_r;
        logic [16:0] total_f;
        logic [15:0] product_r;
        logic [15:0] product_f;
        total_r    = 17'(sum_r_upper) + 17'(sum_r_lower) + 17'(TRACK_WINDOW);
        total_f    = 17'(sum_f_upper) + 17'(sum_f_lower) + 17'(TRACK_WINDOW);
        product_r  = 16'(total_r[16:8]) * 16'd171;
        product_f  = 16'(total_f[16:8]) * 16'd171;
        midpoint_r = 6'(product_r >> 9);
        midpoint_f = 6'(product_f >> 9);
    end

    // re-centre choice: the passing run around the centre, then its middle
    always_comb begin
        logic [3:0] low;
        logic [3:0] high;
        low  = 4'd4;
        high = 4'd4;
        for (int i = 3; i >= 0; i--)
            if (low == 4'(i + 1) && recentre_pass[i])
                low = 4'(i);
        for (int i = 5; i <= 8; i++)
            if (high == 4'(i - 1) && recentre_pass[i])
                high = 4'(i);
        recentre_choice = 7'(8'(recentre_centre) + ((8'(low) + 8'(high) + 8'd1) >> 1) - 8'd4);
    end

    // shared counter controls

    always_comb begin
        counter_load       = 1'b0;
        counter_load_value = '0;
        counter_load_top   = 6'(TAP_CODE_TOP);
        counter_step       = 1'b0;
        counter_up         = 1'b0;
        if (state == S_ZQ_LOAD) begin
            counter_load       = 1'b1;
            counter_load_value = (step == STEP_ZQ_PU) ? 6'(pu_code) : 6'(pd_code);
            counter_load_top   = 6'(ZQ_CODE_TOP);
        end else if (zq_update) begin
            counter_step = zq_move;
            counter_up   = zq_up;
        end else if (serve_r) begin
            counter_load       = counter_owner != OWNER_TAP_R;
            counter_load_value = tap_r;
            counter_step       = move_r;
            counter_up         = now_r_bit;
        end else if (serve_f) begin
            counter_load       = counter_owner != OWNER_TAP_F;
            counter_load_value = tap_f;
            counter_step       = move_f;
            counter_up         = now_f_bit;
        end
    end

    // lane controls

    assign oe         = writing;
    assign odt        = powered && reading;
    assign vref_en    = powered;
    assign dqs_en     = powered;
    assign idle       = state == S_IDLE || state == S_IDLE_OFF;
    assign cold_wclk  = cold_clock;

    // A flag of this training, of an idle exit or of a return from a write
    // keeps trained low until the next start. The sequencer keeps its own
    // record because software can clear the flag registers at any time, and
    // a flag pulse on its way to regs counts at once.
    assign trained = word_found && !flagged && timeout_set == '0 && fault_set == '0;

    // state machine

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= S_READY;
            measure_return      <= S_READY;
            gate_return         <= S_READY;
            align_return        <= S_READY;
            step                <= STEP_NONE;
            step_clock          <= '0;
            step_wclk           <= '0;
            cold_clock          <= '0;
            cold_running        <= 1'b0;
            idle_exit_wclk      <= '0;
            enables             <= '0;
            powered             <= 1'b0;
            reading             <= 1'b0;
            writing             <= 1'b0;
            returning           <= 1'b0;
            word_found          <= 1'b0;
            flagged             <= 1'b0;
            busy                <= 1'b0;
            flags_clear         <= 1'b0;
            timeout_set         <= '0;
            fault_set           <= '0;
            zq_en               <= 1'b0;
            zq_sel_pu           <= 1'b0;
            zq_strobe           <= 1'b0;
            coarse              <= '0;
            rx_clk_en           <= 1'b0;
            div_rst_n           <= 1'b0;
            fifo_clear          <= 1'b1;
            marker_req          <= 1'b0;
            rise_parity         <= 1'b0;
            window_left         <= '0;
            window_right        <= '0;
            write_pd            <= 1'b0;
            write_pd_value      <= '0;
            write_pu            <= 1'b0;
            write_pu_value      <= '0;
            write_tap_r         <= 1'b0;
            write_tap_r_value   <= '0;
            write_tap_f         <= 1'b0;
            write_tap_f_value   <= '0;
            write_setting       <= 1'b0;
            write_setting_value <= '0;
            write_slip          <= 1'b0;
            write_slip_value    <= '0;
            store_pending       <= 1'b0;
            store_target        <= OWNER_NONE;
            counter_owner       <= OWNER_NONE;
            zq_clock            <= '0;
            zq_rose             <= '0;
            zq_have_first       <= 1'b0;
            zq_first_up         <= 1'b0;
            zq_reversed         <= 1'b0;
            zq_skipped          <= '0;
            zq_count            <= '0;
            zq_sum              <= '0;
            zq_vote             <= '0;
            measure_target      <= '0;
            measure_seeded      <= 1'b0;
            measure_compare     <= 1'b0;
            measure_pass        <= 1'b0;
            measure_step        <= 1'b0;
            measure_words       <= '0;
            error_lock          <= 1'b0;
            error_shift0        <= 1'b0;
            error_shift1        <= 1'b0;
            gate_coarse         <= '0;
            sweep_prev_valid    <= 1'b0;
            sweep_prev_pass     <= 1'b0;
            sweep_prev          <= '0;
            run_valid           <= 1'b0;
            run_start           <= '0;
            run_outer           <= '0;
            run_outer_pass      <= 1'b0;
            left_outer          <= '0;
            left_outer_pass     <= 1'b0;
            left_edge           <= '0;
            right_edge          <= '0;
            right_outer_pass    <= 1'b0;
            fine_last           <= '0;
            fine_prev_pass      <= 1'b0;
            fine_reference      <= 1'b0;
            candidate_valid     <= 1'b0;
            candidate           <= '0;
            align_skip          <= '0;
            marker_seen         <= 1'b0;
            marker_word         <= '0;
            confirm_count       <= '0;
            level_lower         <= 1'b0;
            probe_count         <= '0;
            ones_even           <= '0;
            ones_odd            <= '0;
            previous_expected   <= 1'b0;
            turn_f              <= 1'b0;
            pending_r           <= 1'b0;
            pending_r_bit       <= 1'b0;
            pending_f           <= 1'b0;
            pending_f_bit       <= 1'b0;
            vote_r              <= '0;
            vote_f              <= '0;
            search_valid        <= 1'b0;
            search_lower        <= 1'b0;
            search_r            <= 1'b0;
            search_r_bit        <= 1'b0;
            search_f            <= 1'b0;
            search_f_bit        <= 1'b0;
            sum_add             <= 1'b0;
            sum_add_f           <= 1'b0;
            sum_add_lower       <= 1'b0;
            track_r_count       <= '0;
            track_f_count       <= '0;
            sum_r_upper         <= '0;
            sum_r_lower         <= '0;
            sum_f_upper         <= '0;
            sum_f_lower         <= '0;
            settle_words        <= '0;
            recentre_centre     <= '0;
            recentre_last       <= '0;
            recentre_pass       <= '0;
        end else begin
            // pulses
            flags_clear   <= 1'b0;
            timeout_set   <= '0;
            fault_set     <= '0;
            write_pd      <= 1'b0;
            write_pu      <= 1'b0;
            write_tap_r   <= 1'b0;
            write_tap_f   <= 1'b0;
            write_setting <= 1'b0;
            write_slip    <= 1'b0;
            store_pending <= 1'b0;
            zq_strobe     <= zq_strobe_next;
            zq_rose       <= {zq_rose[3:0], zq_strobe_next && !zq_strobe};

            if (rd_valid)
                previous_expected <= lock_expected[7];

            if (timeout_set != '0 || fault_set != '0)
                flagged <= 1'b1;

            // threshold search, registered
            sum_add      <= 1'b0;
            search_valid <= state == S_TH_TRACK && rd_valid;
            search_lower <= level_lower;
            search_r     <= found_r;
            search_r_bit <= rd_word[position_r];
            search_f     <= found_f;
            search_f_bit <= rd_word[position_f];

            // level sums from the counter as stepped
            if (sum_add) begin
                case ({sum_add_f, sum_add_lower})
                    2'b00: sum_r_upper <= sum_r_upper + 15'(counter_value);
                    2'b01: sum_r_lower <= sum_r_lower + 15'(counter_value);
                    2'b10: sum_f_upper <= sum_f_upper + 15'(counter_value);
                    default: sum_f_lower <= sum_f_lower + 15'(counter_value);
                endcase
            end

            if (busy)
                step_clock <= step_clock + 16'd1;
            if (cold_running && cold_clock != 16'hFFFF)
                cold_clock <= cold_clock + 16'd1;

            // counter moves are stored one clock later
            if (counter_step) begin
                store_pending <= 1'b1;
                store_target  <= serve_r ? OWNER_TAP_R : serve_f ? OWNER_TAP_F : counter_owner;
            end
            if (counter_load)
                counter_owner <= serve_r ? OWNER_TAP_R : serve_f ? OWNER_TAP_F
                               : (step == STEP_ZQ_PU) ? OWNER_PU : OWNER_PD;

            if (busy && step_clock == step_limit(returning ? STEP_IDLE_EXIT : step, idle_settle)
                && state != S_STEP_END && state != S_NEXT_STEP) begin
                // time-out: flag it, leave the step where it stands
                if (step == STEP_IDLE_EXIT || returning) begin
                    if (returning)
                        timeout_set[TIMEOUT_ALIGN] <= 1'b1;
                    else begin
                        timeout_set[TIMEOUT_IDLE_EXIT] <= 1'b1;
                        idle_exit_wclk <= 16'hFFFF;
                    end
                    returning      <= 1'b0;
                    marker_req     <= 1'b0;
                    rx_clk_en      <= 1'b1;
                    fifo_clear     <= 1'b0;
                    div_rst_n      <= 1'b1;
                    busy           <= 1'b0;
                    step           <= STEP_NONE;
                    state          <= S_READY;
                end else begin
                    case (step)
                        STEP_ZQ_PD: begin
                            timeout_set[TIMEOUT_ZQ_PD] <= 1'b1;
                            if (counter_value == 6'd0 || counter_value == 6'(ZQ_CODE_TOP))
                                fault_set[FAULT_ZQ_PD_END] <= 1'b1;
                        end
                        STEP_ZQ_PU: begin
                            timeout_set[TIMEOUT_ZQ_PU] <= 1'b1;
                            if (counter_value == 6'd0 || counter_value == 6'(ZQ_CODE_TOP))
                                fault_set[FAULT_ZQ_PU_END] <= 1'b1;
                        end
                        STEP_SWEEP:     timeout_set[TIMEOUT_SWEEP] <= 1'b1;
                        STEP_ALIGN:     timeout_set[TIMEOUT_ALIGN] <= 1'b1;
                        STEP_THRESHOLD: timeout_set[TIMEOUT_THRESHOLD] <= 1'b1;
                        STEP_RECENTRE:  timeout_set[TIMEOUT_RECENTRE] <= 1'b1;
                        STEP_CHECK:     timeout_set[TIMEOUT_CHECK] <= 1'b1;
                        default: ;
                    endcase
                    state <= S_STEP_END;
                end
            end else begin
                case (state)

                    // waiting for a start, an idle request or a write
                    S_READY, S_WRITE: begin
                        busy <= 1'b0;
                        step <= STEP_NONE;
                        if (idle_request) begin
                            busy       <= 1'b1;
                            step       <= STEP_IDLE;
                            step_clock <= '0;
                            reading    <= 1'b0;
                            writing    <= 1'b0;
                            marker_req <= 1'b0;
                            word_found <= 1'b0;
                            state      <= S_IDLE_ENTRY;
                        end else if (start) begin
                            busy         <= 1'b1;
                            step         <= STEP_SETTLE;
                            step_clock   <= '0;
                            enables      <= step_enable;
                            word_found   <= 1'b0;
                            flags_clear  <= 1'b1;
                            flagged      <= 1'b0;
                            cold_clock   <= '0;
                            cold_running <= 1'b1;
                            powered      <= 1'b1;
                            reading      <= 1'b1;
                            writing      <= 1'b0;
                            rx_clk_en    <= 1'b0;
                            div_rst_n    <= 1'b0;
                            fifo_clear   <= 1'b1;
                            marker_req   <= 1'b0;
                            state        <= S_SETTLE;
                        end else if (state == S_READY && write_enable && powered) begin
                            busy       <= 1'b1;
                            step_clock <= '0;
                            reading    <= 1'b0;
                            word_found <= 1'b0;
                            state      <= S_WRITE_ENTRY;
                        end else if (state == S_WRITE && !write_enable) begin
                            busy       <= 1'b1;
                            step       <= STEP_ALIGN;
                            step_clock <= '0;
                            writing    <= 1'b0;
                            reading    <= 1'b1;
                            returning  <= 1'b1;
                            marker_req <= 1'b1;
                            state      <= S_EXIT_WAIT;
                        end
                    end

                    // read to write: the gate closes in the DRAM's postamble, then the driver takes the pad
                    S_WRITE_ENTRY: begin
                        if (step_clock == 16'(GATE_CLOSE_WCLK - 1))
                            rx_clk_en <= 1'b0;
                        if (step_clock == 16'(GATE_CLOSE_WCLK)) begin
                            div_rst_n  <= 1'b0;
                            fifo_clear <= 1'b1;
                            writing    <= 1'b1;
                            busy       <= 1'b0;
                            state      <= S_WRITE;
                        end
                    end

                    S_READ_DONE: begin
                        word_found <= 1'b1;
                        returning  <= 1'b0;
                        busy       <= 1'b0;
                        step       <= STEP_NONE;
                        state      <= S_READY;
                    end

                    // bias, ladder and termination on; strobe path restarted on the held coarse code
                    S_SETTLE: begin
                        if (step_clock == 16'd2)
                            coarse <= setting[6:5];
                        if (step_clock == 16'(GATE_OPEN_WCLK - 1))
                            rx_clk_en <= 1'b1;
                        if (step_clock == 16'(GATE_OPEN_WCLK)) begin
                            div_rst_n  <= 1'b1;
                            fifo_clear <= 1'b0;
                        end
                        if (step_clock == 16'(SETTLE_WCLK - 1))
                            state <= S_NEXT_STEP;
                    end

                    // end of a step, with the strobe path running again if a time-out stopped it gated
                    S_STEP_END: begin
                        marker_req <= 1'b0;
                        zq_en      <= 1'b0;
                        if (!rx_clk_en || !div_rst_n || fifo_clear) begin
                            gate_coarse <= setting[6:5];
                            gate_return <= S_NEXT_STEP;
                            state       <= S_G0;
                        end else begin
                            state <= S_NEXT_STEP;
                        end
                    end

                    S_NEXT_STEP: begin
                        step_wclk  <= step_clock;
                        step_clock <= '0;
                        step       <= following;
                        case (following)
                            STEP_ZQ_PD, STEP_ZQ_PU: state <= S_ZQ_LOAD;
                            STEP_SWEEP:             state <= S_SW_START;
                            STEP_ALIGN:             state <= S_ALIGN_STEP;
                            STEP_THRESHOLD:         state <= S_TH_PROBE;
                            STEP_RECENTRE:          state <= S_RC_START;
                            STEP_CHECK:             state <= S_CHECK;
                            default: begin
                                busy         <= 1'b0;
                                cold_running <= 1'b0;
                                if (!trained)
                                    cold_clock <= 16'hFFFF;
                                state <= S_READY;
                            end
                        endcase
                    end

                    // ZQ: one strobe every four clocks, each decision used five clocks after its strobe
                    S_ZQ_LOAD: begin
                        zq_rose       <= '0;
                        zq_en         <= 1'b1;
                        zq_sel_pu     <= step == STEP_ZQ_PU;
                        zq_clock      <= '0;
                        zq_have_first <= 1'b0;
                        zq_reversed   <= 1'b0;
                        zq_skipped    <= '0;
                        zq_count      <= '0;
                        zq_sum        <= '0;
                        zq_vote       <= '0;
                        state         <= S_ZQ_RUN;
                    end

                    S_ZQ_RUN: begin
                        zq_clock <= zq_clock + 11'd1;
                        if (zq_update) begin
                            zq_have_first <= 1'b1;
                            if (!zq_have_first) begin
                                zq_first_up <= zq_up;
                            end else if (!zq_reversed) begin
                                zq_reversed <= zq_up != zq_first_up;
                            end else if (!zq_averaging) begin
                                zq_skipped <= zq_skipped + 5'd1;
                            end else begin
                                zq_vote  <= zq_move ? 2'd0 : zq_vote + (zq_up ? 2'd1 : 2'd3);
                                zq_sum   <= zq_sum + 12'(counter_next);
                                zq_count <= zq_count + 7'd1;
                                if (counter_next == 6'd0 || counter_next == 6'(ZQ_CODE_TOP)) begin
                                    if (step == STEP_ZQ_PU)
                                        fault_set[FAULT_ZQ_PU_END] <= 1'b1;
                                    else
                                        fault_set[FAULT_ZQ_PD_END] <= 1'b1;
                                end
                                if (zq_count == 7'(ZQ_WINDOW - 1))
                                    state <= S_ZQ_STORE;
                            end
                        end
                    end

                    S_ZQ_STORE: begin
                        if (step == STEP_ZQ_PU) begin
                            write_pu       <= 1'b1;
                            write_pu_value <= zq_mean;
                            if (zq_mean == 5'd0 || zq_mean == 5'(ZQ_CODE_TOP))
                                fault_set[FAULT_ZQ_PU_END] <= 1'b1;
                        end else begin
                            write_pd       <= 1'b1;
                            write_pd_value <= zq_mean;
                            if (zq_mean == 5'd0 || zq_mean == 5'(ZQ_CODE_TOP))
                                fault_set[FAULT_ZQ_PD_END] <= 1'b1;
                        end
                        counter_owner <= OWNER_NONE;
                        state         <= S_STEP_END;
                    end

                    // strobe sweep: coarse pass up to the first window
                    S_SW_START: begin
                        write_tap_r       <= 1'b1;
                        write_tap_r_value <= 6'(VREF_START_CODE);
                        write_tap_f       <= 1'b1;
                        write_tap_f_value <= 6'(VREF_START_CODE);
                        sweep_prev_valid  <= 1'b0;
                        run_valid         <= 1'b0;
                        measure_target    <= '0;
                        measure_seeded    <= 1'b1;
                        measure_compare   <= 1'b0;
                        gate_coarse       <= 2'd0;
                        gate_return       <= S_M_SETTLE;
                        measure_return    <= S_SW_COARSE;
                        measure_words     <= '0;
                        error_lock        <= 1'b0;
                        error_shift0      <= 1'b0;
                        error_shift1      <= 1'b0;
                        write_setting       <= 1'b1;
                        write_setting_value <= '0;
                        state             <= S_G0;
                    end

                    S_SW_COARSE: begin
                        sweep_prev_valid <= 1'b1;
                        sweep_prev_pass  <= measure_pass;
                        sweep_prev       <= measure_target;
                        if (measure_pass) begin
                            if (coarse_boundary) begin
                                run_valid      <= 1'b1;
                                run_start      <= measure_target;
                                run_outer      <= sweep_prev;
                                run_outer_pass <= sweep_prev_pass;
                            end else if (!sweep_prev_valid || !sweep_prev_pass) begin
                                run_valid <= 1'b0;
                            end
                        end else begin
                            run_valid <= 1'b0;
                        end

                        if (coarse_window) begin
                            left_edge        <= run_start;
                            left_outer       <= run_outer;
                            left_outer_pass  <= run_outer_pass;
                            right_edge       <= sweep_prev;
                            right_outer_pass <= measure_pass;
                            fine_last        <= measure_pass ? measure_target : measure_target - 7'd1;
                            measure_target   <= sweep_prev;
                            measure_compare  <= 1'b0;
                            measure_return   <= S_SW_RIGHT;
                            state            <= S_M_BEGIN;
                        end else if (measure_target == 7'd127) begin
                            fault_set[FAULT_NO_WINDOW] <= 1'b1;
                            state <= S_STEP_END;
                        end else begin
                            measure_target  <= sweep_next;
                            measure_compare <= measure_pass && sweep_next[6:5] == measure_target[6:5];
                            state           <= S_M_BEGIN;
                        end
                    end

                    // right fine pass: the last setting before the first boundary
                    S_SW_RIGHT: begin
                        if (measure_target != right_edge && (!measure_pass || measure_step)) begin
                            right_edge <= measure_target - 7'd1;
                            state      <= S_SW_LEFT_SETUP;
                        end else if (measure_target == fine_last) begin
                            if (!right_outer_pass)
                                right_edge <= fine_last;
                            state <= S_SW_LEFT_SETUP;
                        end else begin
                            measure_target  <= measure_target + 7'd1;
                            measure_compare <= measure_pass;
                            state           <= S_M_BEGIN;
                        end
                    end

                    // left fine pass: the first setting after the last boundary
                    S_SW_LEFT_SETUP: begin
                        candidate_valid <= 1'b0;
                        fine_reference  <= left_outer_pass;
                        fine_prev_pass  <= 1'b0;
                        measure_target  <= left_outer_pass ? left_outer : left_outer + 7'd1;
                        measure_compare <= 1'b0;
                        measure_return  <= S_SW_LEFT;
                        state           <= S_M_BEGIN;
                    end

                    S_SW_LEFT: begin
                        fine_reference <= 1'b0;
                        fine_prev_pass <= measure_pass;
                        if (left_found) begin
                            candidate_valid <= 1'b1;
                            candidate       <= measure_target;
                        end else if (!measure_pass) begin
                            candidate_valid <= 1'b0;
                        end
                        if (measure_target == left_edge) begin
                            if (left_found)
                                left_edge <= measure_target;
                            else if (candidate_valid && measure_pass)
                                left_edge <= candidate;
                            state <= S_SW_MOVE;
                        end else begin
                            measure_target  <= measure_target + 7'd1;
                            measure_compare <= measure_pass;
                            state           <= S_M_BEGIN;
                        end
                    end

                    // middle of the window
                    S_SW_MOVE: begin
                        window_left         <= left_edge;
                        window_right        <= right_edge;
                        write_setting       <= 1'b1;
                        write_setting_value <= sweep_middle;
                        if (sweep_middle[6:5] != coarse) begin
                            gate_coarse <= sweep_middle[6:5];
                            gate_return <= S_STEP_END;
                            state       <= S_G0;
                        end else begin
                            state <= S_STEP_END;
                        end
                    end

                    // word alignment step
                    S_ALIGN_STEP: begin
                        align_return <= S_STEP_END;
                        align_skip   <= 3'(SETTING_SETTLE);
                        marker_seen  <= 1'b0;
                        state        <= S_A_REQ;
                    end

                    // threshold: find which word bits slicer_r decides, with its tap at the top and slicer_f's at the bottom
                    S_TH_PROBE: begin
                        write_tap_r       <= 1'b1;
                        write_tap_r_value <= 6'(TAP_CODE_TOP);
                        write_tap_f       <= 1'b1;
                        write_tap_f_value <= 6'd0;
                        probe_count       <= '0;
                        ones_even         <= '0;
                        ones_odd          <= '0;
                        level_lower       <= 1'b0;
                        state             <= S_TH_PROBE_COUNT;
                    end

                    S_TH_PROBE_COUNT: begin
                        if (rd_valid) begin
                            probe_count <= probe_count + 5'd1;
                            if (probe_count >= 5'(PROBE_WAIT)) begin
                                ones_even <= ones_even_next;
                                ones_odd  <= ones_odd_next;
                            end
                            if (probe_count == 5'(PROBE_WAIT + PROBE_WORDS - 1)) begin
                                rise_parity <= ones_odd_next < ones_even_next;
                                state       <= S_TH_PRESET;
                            end
                        end
                    end

                    S_TH_PRESET: begin
                        write_tap_r       <= 1'b1;
                        write_tap_r_value <= level_lower ? 6'd0 : 6'(TAP_CODE_TOP);
                        write_tap_f       <= 1'b1;
                        write_tap_f_value <= level_lower ? 6'd0 : 6'(TAP_CODE_TOP);
                        counter_owner     <= OWNER_NONE;
                        track_r_count     <= '0;
                        track_f_count     <= '0;
                        if (level_lower) begin
                            sum_r_lower <= '0;
                            sum_f_lower <= '0;
                        end else begin
                            sum_r_upper <= '0;
                            sum_f_upper <= '0;
                        end
                        pending_r         <= 1'b0;
                        pending_f         <= 1'b0;
                        vote_r            <= '0;
                        vote_f            <= '0;
                        turn_f            <= 1'b0;
                        state             <= S_TH_PRESET_WAIT;
                    end

                    S_TH_PRESET_WAIT: begin
                        state <= S_TH_TRACK;
                    end

                    S_TH_TRACK: begin
                        if (search_valid) begin
                            turn_f <= !turn_f;
                            pending_r     <= now_r && !serve_r;
                            pending_r_bit <= now_r_bit;
                            pending_f     <= now_f && !serve_f;
                            pending_f_bit <= now_f_bit;
                            if (serve_r) begin
                                track_r_count <= track_r_count + 9'd1;
                                if (track_r_count >= 9'(TRACK_SKIP)) begin
                                    vote_r        <= move_r ? 3'd0 : vote_r + (now_r_bit ? 3'd1 : 3'd7);
                                    sum_add       <= 1'b1;
                                    sum_add_f     <= 1'b0;
                                    sum_add_lower <= search_lower;
                                end
                            end
                            if (serve_f) begin
                                track_f_count <= track_f_count + 9'd1;
                                if (track_f_count >= 9'(TRACK_SKIP)) begin
                                    vote_f        <= move_f ? 3'd0 : vote_f + (now_f_bit ? 3'd1 : 3'd7);
                                    sum_add       <= 1'b1;
                                    sum_add_f     <= 1'b1;
                                    sum_add_lower <= search_lower;
                                end
                            end
                            if ((done_r || (serve_r && track_r_count == 9'(TRACK_SKIP + TRACK_WINDOW - 1)))
                                && (done_f || (serve_f && track_f_count == 9'(TRACK_SKIP + TRACK_WINDOW - 1))))
                                state <= S_TH_DRAIN;
                        end
                    end

                    S_TH_DRAIN: begin
                        if (level_lower) begin
                            state <= S_TH_FINISH;
                        end else begin
                            level_lower <= 1'b1;
                            state       <= S_TH_PRESET;
                        end
                    end

                    S_TH_FINISH: begin
                        write_tap_r       <= 1'b1;
                        write_tap_r_value <= midpoint_r;
                        write_tap_f       <= 1'b1;
                        write_tap_f_value <= midpoint_f;
                        counter_owner     <= OWNER_NONE;
                        if (sum_r_upper <= 15'(RAIL_MARGIN * TRACK_WINDOW)
                            || sum_r_upper >= 15'((TAP_CODE_TOP - RAIL_MARGIN) * TRACK_WINDOW))
                            fault_set[FAULT_RAIL_R_UPPER] <= 1'b1;
                        if (sum_r_lower <= 15'(RAIL_MARGIN * TRACK_WINDOW)
                            || sum_r_lower >= 15'((TAP_CODE_TOP - RAIL_MARGIN) * TRACK_WINDOW))
                            fault_set[FAULT_RAIL_R_LOWER] <= 1'b1;
                        if (sum_f_upper <= 15'(RAIL_MARGIN * TRACK_WINDOW)
                            || sum_f_upper >= 15'((TAP_CODE_TOP - RAIL_MARGIN) * TRACK_WINDOW))
                            fault_set[FAULT_RAIL_F_UPPER] <= 1'b1;
                        if (sum_f_lower <= 15'(RAIL_MARGIN * TRACK_WINDOW)
                            || sum_f_lower >= 15'((TAP_CODE_TOP - RAIL_MARGIN) * TRACK_WINDOW))
                            fault_set[FAULT_RAIL_F_LOWER] <= 1'b1;
                        settle_words <= '0;
                        state        <= S_TH_SETTLE;
                    end

                    S_TH_SETTLE: begin
                        if (rd_valid) begin
                            settle_words <= settle_words + 3'd1;
                            if (settle_words == 3'(TAP_SETTLE_WORDS - 1))
                                state <= S_STEP_END;
                        end
                    end

                    // re-centre: fine settings around the chosen one, compared with the running stream
                    S_RC_START: begin
                        recentre_centre <= setting;
                        recentre_pass   <= '0;
                        recentre_last   <= (setting[4:0] > 5'd27) ? 5'd31 : setting[4:0] + 5'(RECENTRE_SPAN);
                        measure_target  <= (setting[4:0] < 5'(RECENTRE_SPAN)) ? {setting[6:5], 5'd0}
                                                                              : setting - 7'(RECENTRE_SPAN);
                        measure_seeded  <= 1'b0;
                        measure_compare <= 1'b0;
                        measure_return  <= S_RC_NEXT;
                        state           <= S_M_BEGIN;
                    end

                    S_RC_NEXT: begin
                        recentre_pass[4'(8'(measure_target) + 8'd4 - 8'(recentre_centre))] <= measure_pass;
                        if (measure_target[4:0] == recentre_last) begin
                            state <= S_RC_EVAL;
                        end else begin
                            measure_target <= measure_target + 7'd1;
                            state          <= S_M_BEGIN;
                        end
                    end

                    S_RC_EVAL: begin
                        write_setting <= 1'b1;
                        if (!recentre_pass[4]) begin
                            fault_set[FAULT_RECENTRE] <= 1'b1;
                            write_setting_value <= recentre_centre;
                        end else begin
                            write_setting_value <= recentre_choice;
                        end
                        align_return <= S_STEP_END;
                        align_skip   <= 3'(SETTING_SETTLE);
                        marker_seen  <= 1'b0;
                        state        <= S_A_REQ;
                    end

                    // first word equal to the word sent
                    S_CHECK: begin
                        if (rd_valid && lock_locked && lock_errors == 4'd0) begin
                            word_found   <= 1'b1;
                            cold_running <= 1'b0;
                            state        <= S_STEP_END;
                        end
                    end

                    // idle entry: termination off, the gate closed in the postamble, then the rest off; codes stay
                    S_IDLE_ENTRY: begin
                        if (step_clock == 16'(GATE_CLOSE_WCLK - 1)) begin
                            rx_clk_en <= 1'b0;
                            state     <= S_IDLE_OFF;
                        end
                    end

                    S_IDLE_OFF: begin
                        div_rst_n  <= 1'b0;
                        fifo_clear <= 1'b1;
                        powered    <= 1'b0;
                        reading    <= 1'b0;
                        zq_en      <= 1'b0;
                        busy       <= 1'b0;
                        state      <= S_IDLE;
                    end

                    S_IDLE: begin
                        coarse <= setting[6:5];
                        if (!idle_request) begin
                            busy           <= 1'b1;
                            step           <= STEP_IDLE_EXIT;
                            step_clock     <= '0;
                            powered        <= 1'b1;
                            reading        <= 1'b1;
                            marker_req     <= 1'b1;
                            idle_exit_wclk <= '0;
                            state          <= S_EXIT_WAIT;
                        end
                    end

                    // Idle exit, and a return to reads after a write: settle with the gate
                    // opened in the preamble, restart div2 and the FIFO, align, first error-free word
                    S_EXIT_WAIT: begin
                        if (step_clock == 16'(GATE_OPEN_WCLK - 1))
                            rx_clk_en <= 1'b1;
                        if (step_clock + 16'd1 >= idle_settle && step_clock >= 16'(GATE_OPEN_WCLK)) begin
                            div_rst_n    <= 1'b1;
                            fifo_clear   <= 1'b0;
                            if (returning)
                                align_return <= S_READ_DONE;
                            else
                                align_return <= S_EXIT_DONE;
                            align_skip   <= '0;
                            marker_seen  <= 1'b0;
                            state        <= S_A_REQ;
                        end
                    end

                    S_EXIT_DONE: begin
                        word_found     <= 1'b1;
                        idle_exit_wclk <= step_clock;
                        busy           <= 1'b0;
                        step           <= STEP_NONE;
                        state          <= S_READY;
                    end

                    // measure one setting: apply it, let the path settle, then count errors
                    S_M_BEGIN: begin
                        write_setting       <= 1'b1;
                        write_setting_value <= measure_target;
                        measure_words       <= '0;
                        error_lock          <= 1'b0;
                        error_shift0        <= 1'b0;
                        error_shift1        <= 1'b0;
                        if (measure_target[6:5] != coarse) begin
                            measure_compare <= 1'b0;
                            gate_coarse     <= measure_target[6:5];
                            gate_return     <= S_M_SETTLE;
                            state           <= S_G0;
                        end else begin
                            state <= S_M_SETTLE;
                        end
                    end

                    S_M_SETTLE: begin
                        if (rd_valid) begin
                            measure_words <= measure_words + 5'd1;
                            if (measure_words == 5'(SETTING_SETTLE - 1)) begin
                                measure_words <= '0;
                                if (measure_seeded)
                                    state <= S_M_SEED;
                                else
                                    state <= S_M_COUNT;
                            end
                        end
                    end

                    S_M_SEED: begin
                        if (rd_valid) begin
                            error_lock   <= lock_refused || lock_seed_error;
                            error_shift0 <= carry_errors != 4'd0;
                            error_shift1 <= carry_errors_late != 4'd0;
                            state        <= S_M_COUNT;
                        end
                    end

                    S_M_COUNT: begin
                        if (rd_valid) begin
                            measure_words <= measure_words + 5'd1;
                            if (!lock_locked || lock_errors != 4'd0)
                                error_lock <= 1'b1;
                            if (carry_errors != 4'd0)
                                error_shift0 <= 1'b1;
                            if (carry_errors_late != 4'd0)
                                error_shift1 <= 1'b1;
                            if (measure_words == 5'(measure_seeded ? SETTING_WORDS - 1 : SETTING_WORDS))
                                state <= S_M_END;
                        end
                    end

                    S_M_END: begin
                        measure_pass <= !error_lock;
                        measure_step <= measure_compare && !error_lock && error_shift0 && !error_shift1;
                        state        <= measure_return;
                    end

                    // coarse change with the strobe clocks gated, then div2 and the FIFO restarted
                    S_G0: begin
                        rx_clk_en <= 1'b0;
                        state     <= S_G1;
                    end

                    S_G1: begin
                        coarse     <= gate_coarse;
                        div_rst_n  <= 1'b0;
                        fifo_clear <= 1'b1;
                        state      <= S_G2;
                    end

                    S_G2: begin
                        state <= S_G3;
                    end

                    S_G3: begin
                        rx_clk_en <= 1'b1;
                        state     <= S_G4;
                    end

                    S_G4: begin
                        div_rst_n  <= 1'b1;
                        fifo_clear <= 1'b0;
                        state      <= gate_return;
                    end

                    // Marker alignment. A one-hot word repeated by the next word is the marker,
                    // because PRBS7 never sends seven zeros in a row; the slip comes from the
                    // position of its one. After the change the first 0x01 word confirms it:
                    // words cut with the old slip are other rotations of 0x01 unless the
                    // position was 0, when the slip stays. Words still in flight from an
                    // earlier setting are skipped first.
                    S_A_REQ: begin
                        marker_req <= 1'b1;
                        if (rd_valid && align_skip != 3'd0) begin
                            align_skip <= align_skip - 3'd1;
                        end else if (rd_valid) begin
                            marker_seen <= one_hot;
                            marker_word <= rd_word;
                            if (one_hot && marker_seen && rd_word == marker_word) begin
                                write_slip       <= 1'b1;
                                write_slip_value <= slip + one_position;
                                confirm_count    <= '0;
                                marker_seen      <= 1'b0;
                                state            <= S_A_CONFIRM;
                            end
                        end
                    end

                    S_A_CONFIRM: begin
                        if (rd_valid) begin
                            if (rd_word == MARKER_WORD) begin
                                marker_req <= 1'b0;
                                state      <= S_A_DROP;
                            end else begin
                                confirm_count <= confirm_count + 4'd1;
                                if (confirm_count == 4'(MARKER_CONFIRM - 1)) begin
                                    marker_seen <= 1'b0;
                                    state       <= S_A_REQ;
                                end
                            end
                        end
                    end

                    S_A_DROP: begin
                        if (rd_valid && rd_word != MARKER_WORD) begin
                            if (lock_errors == 4'd0) begin
                                state <= align_return;
                            end else begin
                                fault_set[FAULT_ALIGN] <= 1'b1;
                                marker_seen <= 1'b0;
                                state       <= S_A_REQ;
                            end
                        end
                    end

                    default: state <= S_READY;
                endcase
            end
        end
    end

endmodule
