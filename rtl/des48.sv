// 4:8 deserialiser on the strobe clock with a 0 to 7 bit slip
//
// The last three nibbles are kept with the oldest bit in bit 0, and on every
// second rx_clk a word is cut at the slip from them and the arriving nibble
// and written into the FIFO. A word is valid once four nibbles
// have arrived since the last reset. The slip crosses from wclk by a toggle
// handshake whose holding register never changes while a request is open.
module des48 (
    input  logic       wclk,
    input  logic       wclk_rst_n,
    input  logic [2:0] slip,
    output logic       slip_pending,

    input  logic       rx_clk,
    input  logic       rx_rst_n,
    input  logic       rx_path_rst_n,
    input  logic [3:0] rx_nibble,
    output logic [7:0] word,
    output logic       word_valid,
    output logic       word_strobe
);

    logic [2:0]  slip_held;
    logic        request;
    logic        acknowledge_wclk;
    logic        request_rx;
    logic        acknowledge;
    logic [2:0]  slip_rx;
    logic [11:0] history;
    logic [15:0] history_next;
    logic        pair_phase;
    logic [2:0]  nibbles_seen;

    // word clock side of the slip handshake
    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            slip_held <= '0;
            request   <= 1'b0;
        end else if (request == acknowledge_wclk && slip != slip_held) begin
            slip_held <= slip;
            request   <= !request;
        end
    end

    assign slip_pending = (request != acknowledge_wclk) || (slip != slip_held);

    sync_bit request_sync (.clk(rx_clk), .rst_n(rx_rst_n), .d(request), .q(request_rx));
    sync_bit acknowledge_sync (.clk(wclk), .rst_n(wclk_rst_n), .d(acknowledge), .q(acknowledge_wclk));

    // strobe clock side, kept through path resets so that the slip survives them
    always_ff @(posedge rx_clk or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            slip_rx     <= '0;
            acknowledge <= 1'b0;
        end else if (request_rx != acknowledge) begin
            slip_rx     <= slip_held;
            acknowledge <= request_rx;
        end
    end

    // history and word cut
    assign history_next = {rx_nibble, history};
    assign word         = history_next[slip_rx +: 8];
    assign word_valid   = nibbles_seen >= 3'd3;
    assign word_strobe  = pair_phase;

    always_ff @(posedge rx_clk or negedge rx_path_rst_n) begin
        if (!rx_path_rst_n) begin
            history      <= '0;
            pair_phase   <= 1'b0;
            nibbles_seen <= '0;
        end else begin
            history    <= history_next[15:4];
            pair_phase <= !pair_phase;
            if (nibbles_seen != 3'd4)
                nibbles_seen <= nibbles_seen + 3'd1;
        end
    end

endmodule
