// Shared saturating up/down counter of the sign-sign LMS loops
//
// A load copies a code register into the counter together with that
// register's top code, and a step in the same clock moves the loaded value
// at once. The counter saturates at 0 and at the loaded top, never wraps.
module sslms (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] load_value,
    input  logic [5:0] load_top,
    input  logic       step,
    input  logic       up,
    output logic [5:0] value,
    output logic [5:0] top,
    output logic [5:0] next_value
);

    logic [5:0] base;
    logic [5:0] limit;

    assign base  = load ? load_value : value;
    assign limit = load ? load_top : top;

    always_comb begin
        next_value = base;
        if (step) begin
            if (up && base < limit)
                next_value = base + 6'd1;
            else if (!up && base != 6'd0)
                next_value = base - 6'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            value <= '0;
            top   <= '0;
        end else begin
            value <= next_value;
            if (load)
                top <= load_top;
        end
    end

endmodule
