// PRBS7 checker with self-seeding, preload and freewheel
//
// A self-seed takes the state from one received word and checks that word's
// last bit against the first seven. It refuses a word that would leave the
// all-zero state, so a dead lane never locks. Once seeded or preloaded, the
// expected stream advances one word for every valid word while advance is
// high, and each word is compared with the expected word and with the
// expected stream one bit later.
module prbs_chk (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] word,
    input  logic       valid,
    input  logic       seed,
    input  logic       preload,
    input  logic [6:0] preload_state,
    input  logic       advance,
    output logic       locked,
    output logic [6:0] state,
    output logic [6:0] state_after,
    output logic [7:0] expected,
    output logic [3:0] errors,
    output logic [3:0] errors_late,
    output logic       seed_refused,
    output logic       seed_error
);

    logic [7:0] expected_late;
    logic [6:0] next_state;
    logic [6:0] seeded_state;
    logic       load;
    logic       step;

    function automatic logic [3:0] popcount(input logic [7:0] value);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + {3'b000, value[i]};
        return count;
    endfunction

    // state after the word, newest bit in bit 0
    always_comb begin
        for (int i = 0; i < 7; i++)
            seeded_state[i] = word[7 - i];
    end

    assign seed_refused = (word[6:0] == 7'd0) || (word[7:1] == 7'd0);
    assign seed_error   = word[7] != (word[0] ^ word[1]);

    assign load = (seed && valid && !seed_refused) || preload;
    assign step = advance && valid && locked;

    // state that the next clock will hold
    always_comb begin
        if (preload)
            state_after = preload_state;
        else if (seed && valid && !seed_refused)
            state_after = seeded_state;
        else if (step)
            state_after = next_state;
        else
            state_after = state;
    end

    prbs_gen generator (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (load),
        .seed      (preload ? preload_state : seeded_state),
        .advance   (step),
        .state     (state),
        .word      (expected),
        .word_late (expected_late),
        .next_state(next_state)
    );

    assign errors      = popcount(word ^ expected);
    assign errors_late = popcount(word ^ expected_late);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            locked <= 1'b0;
        else if (preload)
            locked <= preload_state != 7'd0;
        else if (seed && valid)
            locked <= !seed_refused;
    end

endmodule
