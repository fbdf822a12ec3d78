module hs_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata,
    output logic [3:0]  n,
    output logic [1:0]  mode,
    output logic        restart,
    output logic        resume,
    output logic [5:0]  preset_ki,
    output logic [5:0]  preset_kp,
    output logic [5:0]  manual_coarse,
    output logic [7:0]  manual_fine,
    output logic [3:0]  trim,
    input  logic        lock,
    input  logic        lost,
    input  logic        fallback,
    input  logic [3:0]  state,
    input  logic [5:0]  coarse,
    input  logic [7:0]  fine,
    input  logic [7:0]  gain,
    input  logic [7:0]  step,
    input  logic [5:0]  ki,
    input  logic [5:0]  kp
);

    localparam logic [3:0] CONTROL     = 4'd0;
    localparam logic [3:0] GAINS       = 4'd1;
    localparam logic [3:0] MANUAL      = 4'd2;
    localparam logic [3:0] TRIM        = 4'd3;
    localparam logic [3:0] STATUS      = 4'd4;
    localparam logic [3:0] CODES       = 4'd5;
    localparam logic [3:0] CALIBRATION = 4'd6;
    localparam logic [3:0] SCALED      = 4'd7;

    logic [4:0] n_ratio;
    logic       lost_sticky;
    logic       error_sticky;

    logic [4:0] ratio_written;
    logic [1:0] mode_written;
    logic       accepted;
    logic       bad_write;
    logic       clear_sticky;

    assign ratio_written = reg_wdata[4:0];
    assign mode_written  = reg_wdata[6:5];

    // a value outside a field, a set reserved bit, or an address that cannot be written
    assign accepted = (reg_addr == CONTROL && reg_wdata[15:9] == '0 && ratio_written >= 5'd8
                       && ratio_written <= 5'd16)
                   || (reg_addr == GAINS && reg_wdata[15:12] == '0 && reg_wdata[5:0] != '0)
                   || (reg_addr == MANUAL && reg_wdata[15:14] == '0)
                   || (reg_addr == TRIM && reg_wdata[15:4] == '0);
    assign bad_write    = reg_write && !accepted;

    // the sequencer restarts at the edge that takes the write
    assign restart = reg_write && accepted && reg_addr == CONTROL
                  && (reg_wdata[7] || ratio_written != n_ratio || mode_written != mode);
    assign resume  = restart && reg_wdata[8];
    assign clear_sticky = reg_read && reg_addr == STATUS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_ratio       <= 5'd16;
            mode          <= 2'd0;
            preset_ki     <= 6'd4;
            preset_kp     <= 6'd4;
            manual_coarse <= 6'd32;
            manual_fine   <= 8'd128;
            trim          <= 4'd8;
        end else begin
            if (reg_write && accepted) begin
                case (reg_addr)
                    CONTROL: begin
                        n_ratio <= ratio_written;
                        mode    <= mode_written;
                    end
                    GAINS: begin
                        preset_ki <= reg_wdata[5:0];
                        preset_kp <= reg_wdata[11:6];
                    end
                    MANUAL: begin
                        manual_coarse <= reg_wdata[5:0];
                        manual_fine   <= reg_wdata[13:6];
                    end
                    TRIM: trim <= reg_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // a read of status clears the sticky bits, except one set in the same cycle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost_sticky  <= 1'b0;
            error_sticky <= 1'b0;
        end else begin
            lost_sticky  <= (lost_sticky && !clear_sticky) || lost;
            error_sticky <= (error_sticky && !clear_sticky) || bad_write;
        end
    end

    assign n = 4'(n_ratio - 5'd1);

    always_comb begin
        case (reg_addr)
            CONTROL:     reg_rdata = {9'd0, mode, n_ratio};
            GAINS:       reg_rdata = {4'd0, preset_kp, preset_ki};
            MANUAL:      reg_rdata = {2'd0, manual_fine, manual_coarse};
            TRIM:        reg_rdata = {12'd0, trim};
            STATUS:      reg_rdata = {8'd0, state, fallback, error_sticky, lost_sticky, lock};
            CODES:       reg_rdata = {2'd0, fine, coarse};
            CALIBRATION: reg_rdata = {step, gain};
            SCALED:      reg_rdata = {4'd0, kp, ki};
            default:     reg_rdata = '0;
        endcase
    end

endmodule
