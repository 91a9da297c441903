// 8:4 serialiser from the word clock to the transmit clock
//
// Words cross through an eight-entry FIFO with Gray pointers, because wclk and
// tx_clk are treated as unrelated. The transmit side starts once two words
// are waiting, then sends bits 0 to 3 and bits 4 to 7 of each word on
// successive tx_clk cycles. An empty FIFO sends zeros.
module ser84 (
    input  logic       wclk,
    input  logic       wclk_rst_n,
    input  logic [7:0] tx_word,
    input  logic       tx_clk,
    input  logic       tx_rst_n,
    output logic [3:0] tx_nibble
);

    localparam int DEPTH_BITS = 3;

    logic [7:0]          memory [0:(1 << DEPTH_BITS) - 1];
    logic [DEPTH_BITS:0] write_pointer;
    logic [DEPTH_BITS:0] write_gray;
    logic [DEPTH_BITS:0] read_pointer;
    logic [DEPTH_BITS:0] read_gray;
    logic [DEPTH_BITS:0] read_gray_wclk;
    logic [DEPTH_BITS:0] write_gray_tx;
    logic [DEPTH_BITS:0] write_pointer_tx;
    logic [DEPTH_BITS:0] fill;
    logic                full;
    logic                running;
    logic                second_half;
    logic [3:0]          upper_half;

    function automatic logic [DEPTH_BITS:0] to_gray(input logic [DEPTH_BITS:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [DEPTH_BITS:0] from_gray(input logic [DEPTH_BITS:0] value);
        logic [DEPTH_BITS:0] binary;
        binary[DEPTH_BITS] = value[DEPTH_BITS];
        for (int i = DEPTH_BITS - 1; i >= 0; i--)
            binary[i] = binary[i + 1] ^ value[i];
        return binary;
    endfunction

    // write side
    assign full = write_gray == {~read_gray_wclk[DEPTH_BITS:DEPTH_BITS - 1],
                                 read_gray_wclk[DEPTH_BITS - 2:0]};

    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            write_pointer <= '0;
            write_gray    <= '0;
        end else if (!full) begin
            write_pointer <= write_pointer + 1'b1;
            write_gray    <= to_gray(write_pointer + 1'b1);
        end
    end

    always_ff @(posedge wclk) begin
        if (!full)
            memory[write_pointer[DEPTH_BITS - 1:0]] <= tx_word;
    end

    generate
        for (genvar i = 0; i <= DEPTH_BITS; i++) begin : gray_to_wclk
            sync_bit sync (.clk(wclk), .rst_n(wclk_rst_n), .d(read_gray[i]), .q(read_gray_wclk[i]));
        end
        for (genvar i = 0; i <= DEPTH_BITS; i++) begin : gray_to_tx
            sync_bit sync (.clk(tx_clk), .rst_n(tx_rst_n), .d(write_gray[i]), .q(write_gray_tx[i]));
        end
    endgenerate

    // transmit side
    assign write_pointer_tx = from_gray(write_gray_tx);
    assign fill             = write_pointer_tx - read_pointer;

    always_ff @(posedge tx_clk or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            read_pointer <= '0;
            read_gray    <= '0;
            running      <= 1'b0;
            second_half  <= 1'b0;
            upper_half   <= '0;
            tx_nibble    <= '0;
        end else if (second_half) begin
            tx_nibble   <= upper_half;
            second_half <= 1'b0;
        end else if (fill != 0 && (running || fill >= 2)) begin
            tx_nibble    <= memory[read_pointer[DEPTH_BITS - 1:0]][3:0];
            upper_half   <= memory[read_pointer[DEPTH_BITS - 1:0]][7:4];
            read_pointer <= read_pointer + 1'b1;
            read_gray    <= to_gray(read_pointer + 1'b1);
            running      <= 1'b1;
            second_half  <= 1'b1;
        end else begin
            tx_nibble <= '0;
            running   <= 1'b0;
        end
    end

endmodule
