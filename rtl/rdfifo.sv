// Read FIFO from the strobe clock to the word clock
//
// Eight entries with Gray pointers, each entry holding a word and its valid
// mark. A clear from the word clock resets the write side asynchronously
// (rx_clk is stopped while it is high) and the read side synchronously, and
// also drops every stored valid mark, so nothing written before a clear is
// ever read as valid. The head entry is presented to the word clock directly,
// and it is taken on the same clock; an empty FIFO shows rd_valid low.
module rdfifo (
    input  logic       rx_clk,
    input  logic       rx_path_rst_n,
    input  logic [7:0] write_word,
    input  logic       write_valid,
    input  logic       write_strobe,

    input  logic       wclk,
    input  logic       wclk_rst_n,
    input  logic       clear,
    output logic [7:0] rd_word,
    output logic       rd_valid,
    output logic       overflow
);

    localparam int DEPTH_BITS = 3;
    localparam int DEPTH = 1 << DEPTH_BITS;

    logic [7:0]          memory_word [0:DEPTH - 1];
    logic [DEPTH - 1:0]  memory_valid;
    logic [DEPTH_BITS:0] write_pointer;
    logic [DEPTH_BITS:0] write_gray;
    logic [DEPTH_BITS:0] read_pointer;
    logic [DEPTH_BITS:0] read_gray;
    logic [DEPTH_BITS:0] read_gray_rx;
    logic [DEPTH_BITS:0] write_gray_meta;
    logic [DEPTH_BITS:0] write_gray_wclk;
    logic                full;
    logic                empty;

    function automatic logic [DEPTH_BITS:0] to_gray(input logic [DEPTH_BITS:0] value);
        return value ^ (value >> 1);
    endfunction

    // write side
    assign full = write_gray == {~read_gray_rx[DEPTH_BITS:DEPTH_BITS - 1],
                                 read_gray_rx[DEPTH_BITS - 2:0]};

    generate
        for (genvar i = 0; i <= DEPTH_BITS; i++) begin : gray_to_rx
            sync_bit sync (.clk(rx_clk), .rst_n(rx_path_rst_n), .d(read_gray[i]), .q(read_gray_rx[i]));
        end
    endgenerate

    always_ff @(posedge rx_clk or negedge rx_path_rst_n) begin
        if (!rx_path_rst_n) begin
            write_pointer <= '0;
            write_gray    <= '0;
            memory_valid  <= '0;
            overflow      <= 1'b0;
        end else if (write_strobe) begin
            if (full) begin
                overflow <= 1'b1;
            end else begin
                memory_valid[write_pointer[DEPTH_BITS - 1:0]] <= write_valid;
                write_pointer <= write_pointer + 1'b1;
                write_gray    <= to_gray(write_pointer + 1'b1);
            end
        end
    end

    always_ff @(posedge rx_clk or negedge rx_path_rst_n) begin
        if (!rx_path_rst_n) begin
            for (int i = 0; i < DEPTH; i++)
                memory_word[i] <= '0;
        end else if (write_strobe && !full) begin
            memory_word[write_pointer[DEPTH_BITS - 1:0]] <= write_word;
        end
    end

    // read side, write pointer through two flops cleared with the FIFO
    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            write_gray_meta <= '0;
            write_gray_wclk <= '0;
        end else if (clear) begin
            write_gray_meta <= '0;
            write_gray_wclk <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_wclk <= write_gray_meta;
        end
    end

    assign empty    = read_gray == write_gray_wclk;
    assign rd_word  = memory_word[read_pointer[DEPTH_BITS - 1:0]];
    assign rd_valid = !empty && !clear && memory_valid[read_pointer[DEPTH_BITS - 1:0]];

    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            read_pointer <= '0;
            read_gray    <= '0;
        end else if (clear) begin
            read_pointer <= '0;
            read_gray    <= '0;
        end else if (!empty) begin
            read_pointer <= read_pointer + 1'b1;
            read_gray    <= to_gray(read_pointer + 1'b1);
        end
    end

endmodule
