// One slicer's tap and bank selects, one-hot in both polarities
//
// The selects are flops. In reset, and for one wclk whenever the code moves,
// every select is off; the next clock turns on the code then present.
module tap_select (
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic [63:0] tap_on,
    output logic [63:0] tap_off,
    output logic [7:0]  bank_on,
    output logic [7:0]  bank_off
);

    logic       shown;
    logic [5:0] shown_code;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            shown      <= 1'b0;
            shown_code <= '0;
            tap_on     <= '0;
            tap_off    <= '1;
            bank_on    <= '0;
            bank_off   <= '1;
        end else if (shown && code != shown_code) begin
            shown    <= 1'b0;
            tap_on   <= '0;
            tap_off  <= '1;
            bank_on  <= '0;
            bank_off <= '1;
        end else if (!shown) begin
            shown      <= 1'b1;
            shown_code <= code;
            tap_on     <= 64'd1 << code;
            tap_off    <= ~(64'd1 << code);
            bank_on    <= 8'd1 << code[5:3];
            bank_off   <= ~(8'd1 << code[5:3]);
        end
    end

endmodule
