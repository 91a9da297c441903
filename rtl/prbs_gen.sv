// PRBS7 (x^7 + x^6 + 1) word generator, word bit 0 first
//
// The state holds the last seven bits of the stream with the newest in bit 0,
// and each new bit is state[6] ^ state[5]. The outputs show the next word, the
// same word one bit further on (for a checker that looks for a one-bit slip),
// and the state after the word. A load takes priority over an advance.
module prbs_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [6:0] seed,
    input  logic       advance,
    output logic [6:0] state,
    output logic [7:0] word,
    output logic [7:0] word_late,
    output logic [6:0] next_state
);

    logic [8:0] bits;

    always_comb begin
        logic [6:0] running;
        running = state;
        for (int i = 0; i < 9; i++) begin
            bits[i] = running[6] ^ running[5];
            running = {running[5:0], bits[i]};
            if (i == 7)
                next_state = running;
        end
    end

    assign word      = bits[7:0];
    assign word_late = bits[8:1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 7'h7F;
        else if (load)
            state <= seed;
        else if (advance)
            state <= next_state;
    end

endmodule
