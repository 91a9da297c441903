// Register map, code registers and the slicers' one-hot tap selects
//
// Software writes are taken only while the sequencer is not busy, and the
// sequencer writes the code registers only while it is. Each slicer's selects
// are flops: when its tap code changes, every tap and bank select drops for
// one wclk before the new code's selects rise, so two taps are never
// connected at once.
module regs (
    input  logic        wclk,
    input  logic        rst_n,

    // bus
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // controls to the sequencer
    output logic        start,
    output logic [6:0]  step_enable,
    output logic        idle_request,
    output logic        write_enable,
    output logic [15:0] idle_settle,

    // sequencer writes
    input  logic        busy,
    input  logic        pd_we,
    input  logic [4:0]  pd_value,
    input  logic        pu_we,
    input  logic [4:0]  pu_value,
    input  logic        tap_r_we,
    input  logic [5:0]  tap_r_value,
    input  logic        tap_f_we,
    input  logic [5:0]  tap_f_value,
    input  logic        setting_we,
    input  logic [6:0]  setting_value,
    input  logic        slip_we,
    input  logic [2:0]  slip_value,

    // status from the sequencer and the data path
    input  logic        trained,
    input  logic        idle,
    input  logic [3:0]  step,
    input  logic        rise_parity,
    input  logic        rx_running,
    input  logic        overflow,
    input  logic        flags_clear,
    input  logic [7:0]  timeout_set,
    input  logic [8:0]  fault_set,
    input  logic [15:0] cold_wclk,
    input  logic [15:0] idle_exit_wclk,
    input  logic [5:0]  counter_value,
    input  logic [2:0]  counter_owner,
    input  logic [6:0]  window_left,
    input  logic [6:0]  window_right,
    input  logic [15:0] step_wclk,

    // codes
    output logic [4:0]  pd_code,
    output logic [4:0]  pu_code,
    output logic [5:0]  tap_r,
    output logic [5:0]  tap_f,
    output logic [6:0]  setting,
    output logic [2:0]  slip,
    output logic        flag,

    // selects
    output logic [63:0] tap_on_r,
    output logic [63:0] tap_off_r,
    output logic [7:0]  bank_on_r,
    output logic [7:0]  bank_off_r,
    output logic [63:0] tap_on_f,
    output logic [63:0] tap_off_f,
    output logic [7:0]  bank_on_f,
    output logic [7:0]  bank_off_f
);

    localparam logic [3:0] ADDR_CONTROL     = 4'h0;
    localparam logic [3:0] ADDR_STATUS      = 4'h1;
    localparam logic [3:0] ADDR_TIMEOUTS    = 4'h2;
    localparam logic [3:0] ADDR_FAULTS      = 4'h3;
    localparam logic [3:0] ADDR_ZQ          = 4'h4;
    localparam logic [3:0] ADDR_TAPS        = 4'h5;
    localparam logic [3:0] ADDR_STROBE      = 4'h6;
    localparam logic [3:0] ADDR_IDLE_SETTLE = 4'h7;
    localparam logic [3:0] ADDR_COLD_WCLK   = 4'h8;
    localparam logic [3:0] ADDR_EXIT_WCLK   = 4'h9;
    localparam logic [3:0] ADDR_COUNTER     = 4'hA;
    localparam logic [3:0] ADDR_WINDOW      = 4'hB;
    localparam logic [3:0] ADDR_STEP_WCLK   = 4'hC;

    localparam logic [4:0] ZQ_RESET_CODE  = 5'd16;
    localparam logic [5:0] TAP_RESET_CODE = 6'd34;
    localparam logic [15:0] IDLE_SETTLE_RESET = 16'd8;

    logic [7:0] timeouts;
    logic [8:0] faults;
    logic       software_write;

    assign software_write = reg_we && !busy;

    // control
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            step_enable  <= 7'h7F;
            idle_request <= 1'b0;
            write_enable <= 1'b0;
            idle_settle  <= IDLE_SETTLE_RESET;
        end else begin
            start <= 1'b0;
            if (reg_we && reg_addr == ADDR_CONTROL) begin
                start        <= reg_wdata[0] && !busy;
                step_enable  <= reg_wdata[7:1];
                idle_request <= reg_wdata[8];
                write_enable <= reg_wdata[9];
            end
            if (software_write && reg_addr == ADDR_IDLE_SETTLE)
                idle_settle <= reg_wdata;
        end
    end

    // flags, set by the sequencer, cleared by a start or by writing ones
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            timeouts <= '0;
            faults   <= '0;
        end else if (flags_clear) begin
            timeouts <= '0;
            faults   <= '0;
        end else begin
            timeouts <= timeouts | timeout_set;
            faults   <= faults | fault_set;
            if (reg_we && reg_addr == ADDR_TIMEOUTS)
                timeouts <= (timeouts & ~reg_wdata[7:0]) | timeout_set;
            if (reg_we && reg_addr == ADDR_FAULTS)
                faults <= (faults & ~reg_wdata[8:0]) | fault_set;
        end
    end

    assign flag = (timeouts != 0) || (faults != 0);

    // codes
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            pd_code <= ZQ_RESET_CODE;
            pu_code <= ZQ_RESET_CODE;
            tap_r   <= TAP_RESET_CODE;
            tap_f   <= TAP_RESET_CODE;
            setting <= '0;
            slip    <= '0;
        end else if (busy) begin
            if (pd_we)      pd_code <= pd_value;
            if (pu_we)      pu_code <= pu_value;
            if (tap_r_we)   tap_r   <= tap_r_value;
            if (tap_f_we)   tap_f   <= tap_f_value;
            if (setting_we) setting <= setting_value;
            if (slip_we)    slip    <= slip_value;
        end else if (software_write) begin
            case (reg_addr)
                ADDR_ZQ: begin
                    pd_code <= reg_wdata[4:0];
                    pu_code <= reg_wdata[12:8];
                end
                ADDR_TAPS: begin
                    tap_r <= reg_wdata[5:0];
                    tap_f <= reg_wdata[13:8];
                end
                ADDR_STROBE: begin
                    setting <= reg_wdata[6:0];
                    slip    <= reg_wdata[10:8];
                end
                default: ;
            endcase
        end
    end

    // read back
    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_CONTROL:     reg_rdata = {6'd0, write_enable, idle_request, step_enable, 1'b0};
            ADDR_STATUS:      reg_rdata = {5'd0, overflow, rx_running, rise_parity, step, 1'b0, idle, trained, busy};
            ADDR_TIMEOUTS:    reg_rdata = {8'd0, timeouts};
            ADDR_FAULTS:      reg_rdata = {7'd0, faults};
            ADDR_ZQ:          reg_rdata = {3'd0, pu_code, 3'd0, pd_code};
            ADDR_TAPS:        reg_rdata = {2'd0, tap_f, 2'd0, tap_r};
            ADDR_STROBE:      reg_rdata = {5'd0, slip, 1'b0, setting};
            ADDR_IDLE_SETTLE: reg_rdata = idle_settle;
            ADDR_COLD_WCLK:   reg_rdata = cold_wclk;
            ADDR_EXIT_WCLK:   reg_rdata = idle_exit_wclk;
            ADDR_COUNTER:     reg_rdata = {5'd0, counter_owner, 2'd0, counter_value};
            ADDR_WINDOW:      reg_rdata = {1'b0, window_right, 1'b0, window_left};
            ADDR_STEP_WCLK:   reg_rdata = step_wclk;
            default:          reg_rdata = '0;
        endcase
    end

    // break-before-make selects
    tap_select select_r (
        .wclk(wclk), .rst_n(rst_n), .code(tap_r),
        .tap_on(tap_on_r), .tap_off(tap_off_r), .bank_on(bank_on_r), .bank_off(bank_off_r)
    );

    tap_select select_f (
        .wclk(wclk), .rst_n(rst_n), .code(tap_f),
        .tap_on(tap_on_f), .tap_off(tap_off_f), .bank_on(bank_on_f), .bank_off(bank_off_f)
    );

endmodule
