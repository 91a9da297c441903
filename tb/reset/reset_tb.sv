// Reset test of dq_logic: every output bit must be known in reset and after release,
// and the strobe gate must follow the termination by its fixed delays
`timescale 1ns / 1ps

module reset_tb;

    logic        wclk = 1'b0;
    logic        tx_clk = 1'b0;
    logic        rx_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  tx_word = 8'h5A;
    logic        zq_cmp = 1'b0;
    logic [3:0]  rx_nibble = 4'h6;

    logic [15:0] reg_rdata;
    logic [7:0]  rd_word;
    logic        rd_valid;
    logic        trained;
    logic        busy;
    logic        flag;
    logic [3:0]  step;
    logic [3:0]  tx_nibble;
    logic        oe;
    logic        odt;
    logic [4:0]  pu_code;
    logic [4:0]  pd_code;
    logic        zq_en;
    logic        zq_sel_pu;
    logic        zq_strobe;
    logic        vref_en;
    logic [63:0] tap_on_r;
    logic [63:0] tap_off_r;
    logic [7:0]  bank_on_r;
    logic [7:0]  bank_off_r;
    logic [63:0] tap_on_f;
    logic [63:0] tap_off_f;
    logic [7:0]  bank_on_f;
    logic [7:0]  bank_off_f;
    logic        dqs_en;
    logic [1:0]  coarse;
    logic [4:0]  fine;
    logic        rx_clk_en;
    logic        div_rst_n;
    logic        marker_req;

    dq_logic dut (.*);

    // every output of dq_logic, in port order
    wire [350:0] outputs = {
        reg_rdata, rd_word, rd_valid, trained, busy, flag, step, tx_nibble, oe, odt,
        pu_code, pd_code, zq_en, zq_sel_pu, zq_strobe, vref_en,
        tap_on_r, tap_off_r, bank_on_r, bank_off_r, tap_on_f, tap_off_f, bank_on_f, bank_off_f,
        dqs_en, coarse, fine, rx_clk_en, div_rst_n, marker_req
    };

    // clocks from one time base, all running through reset
    always #3.332 wclk = !wclk;
    always #1.666 tx_clk = !tx_clk;
    initial begin
        #0.5;
        forever #1.666 rx_clk = !rx_clk;
    end

    logic [350:0] unknown = '0;

    // every address, because reg_rdata follows reg_addr
    task automatic sample;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.2;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown[i] = 1'b1;
        end
        reg_addr = 4'd0;
    endtask

    // strobe gate against the termination, one word clock at a time
    int clock_index = 0;
    int odt_rose = -1;
    int odt_fell = -1;
    int gate_rose = -1;
    int gate_fell = -1;
    int open_at_rest = 0;
    logic odt_before = 1'b0;
    logic gate_before = 1'b0;

    always @(negedge wclk) begin
        clock_index++;
        if (odt && !odt_before) odt_rose = clock_index;
        if (!odt && odt_before) odt_fell = clock_index;
        if (rx_clk_en && !gate_before) gate_rose = clock_index;
        if (!rx_clk_en && gate_before) gate_fell = clock_index;
        if (rx_clk_en && !vref_en) open_at_rest++;
        odt_before = odt;
        gate_before = rx_clk_en;
    end

    // clocks from a change of odt to the gate's change, -1 if either is missing
    function automatic int delay(input int odt_change, input int gate_change);
        return (odt_change > 0 && gate_change > 0) ? gate_change - odt_change : -1;
    endfunction

    task automatic control(input logic [15:0] data);
        @(negedge wclk);
        reg_addr = 4'd0;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge wclk);
        reg_we = 1'b0;
    endtask

    task automatic until_ready;
        repeat (2) @(negedge wclk);
        for (int count = 0; count < 200 && busy === 1'b1; count++)
            @(negedge wclk);
    endtask

    initial begin
        int open_wclk;
        int close_wclk;
        int reopen_wclk;
        int idle_close_wclk;

        repeat (8) @(posedge wclk);
        @(negedge wclk);
        sample();
        rst_n = 1'b1;
        repeat (6) @(posedge wclk);
        @(negedge wclk);
        sample();

        // settle alone, then a write, a return to reads and an idle entry
        repeat (4) @(negedge wclk);
        control(16'h0001);
        until_ready();
        open_wclk = delay(odt_rose, gate_rose);
        control(16'h0200);
        until_ready();
        repeat (4) @(negedge wclk);
        close_wclk = delay(odt_fell, gate_fell);
        {odt_rose, gate_rose, odt_fell, gate_fell} = {-32'sd1, -32'sd1, -32'sd1, -32'sd1};
        control(16'h0000);
        until_ready();
        reopen_wclk = delay(odt_rose, gate_rose);
        control(16'h0100);
        repeat (16) @(negedge wclk);
        idle_close_wclk = delay(odt_fell, gate_fell);

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("outputs_checked = %0d", $bits(outputs));
        // a delay that differs between the two times it is taken is shown as -1, which the runner refuses
        $display("gate_open_wclk = %0d", (open_wclk == reopen_wclk) ? open_wclk : -1);
        $display("gate_close_wclk = %0d", (close_wclk == idle_close_wclk) ? close_wclk : -1);
        $display("gate_open_at_rest = %0d", open_at_rest);
        $finish;
    end

endmodule
