module hs_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] q,
    input  logic        valid,
    input  logic        early,
    input  logic        late,
    input  logic [3:0]  count,
    input  logic [1:0]  wrap,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_rdata,
    output logic [7:0]  fine,
    output logic [5:0]  coarse,
    output logic [3:0]  n,
    output logic        inj_en,
    output logic [3:0]  trim,
    output logic        lock,
    output logic        bias_restart
);

    logic       valid_sampled;
    logic       early_sampled;
    logic       late_sampled;
    logic [3:0] count_sampled;
    logic [1:0] wrap_sampled;
    logic       reading_sign;
    logic       reading_valid;
    logic       reading_early;
    logic       reading_late;
    logic [3:0] reading_count;
    logic [1:0] reading_wrap;
    logic       line_running;

    logic [1:0] mode;
    logic       restart;
    logic       resume;
    logic [5:0] preset_ki;
    logic [5:0] preset_kp;
    logic [5:0] manual_coarse;
    logic [7:0] manual_fine;

    logic       search_start;
    logic       search_done;
    logic [5:0] search_coarse;
    logic [7:0] search_fine;
    logic [7:0] step;
    logic [7:0]  search_code;
    logic        slip_fast;
    logic        slip_slow;
    logic signed [8:0] line_cycles;

    logic       cal_start;
    logic       cal_cancel;
    logic       cal_centring;
    logic       cal_freeze;
    logic [7:0] cal_fine;
    logic       cal_done;
    logic       cal_pass;
    logic [7:0] cal_gain;
    logic [5:0] cal_ki;
    logic [5:0] cal_kp;

    logic        lock_enable;
    logic        lock_clear;
    logic        lock_lost;
    logic        lock_steady;
    logic [12:0] lock_sum;
    logic [7:0]  step_used;
    logic        trimmed;
    logic        measuring;
    logic        locked;
    logic        lost;
    logic [3:0]  state_code;

    logic        fallback;
    logic        filter_rst_n;
    logic [7:0]  filter_preset;
    logic [5:0]  ki;
    logic [5:0]  kp;
    logic [7:0]  filter_fine;
    // the filter's integrator serves the co-simulation only
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] integ;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]  reading_popcount;

    // the divider's flags and capture change near the rising reference edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_sampled <= 1'b0;
            early_sampled <= 1'b0;
            late_sampled  <= 1'b0;
            count_sampled <= '0;
            wrap_sampled  <= '0;
        end else begin
            valid_sampled <= valid;
            early_sampled <= early;
            late_sampled  <= late;
            count_sampled <= count;
            wrap_sampled  <= wrap;
        end
    end

    // The retimed bits arrive after the falling edge, and the popcount with what follows it in the
    // sequencer and calibration does not fit in half a cycle at ss, nor does the band search's count.
    // Every reading is therefore registered again on the rising edge and used a cycle later. The popcount
    // is the filter's own registered one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reading_sign      <= 1'b0;
            reading_valid     <= 1'b0;
            reading_early     <= 1'b0;
            reading_late      <= 1'b0;
            reading_count     <= '0;
            reading_wrap      <= '0;
        end else begin
            reading_sign      <= q[31];
            reading_valid     <= valid_sampled;
            reading_early     <= early_sampled;
            reading_late      <= late_sampled;
            reading_count     <= count_sampled;
            reading_wrap      <= wrap_sampled;
        end
    end

    // the line runs above 200 MHz in any band, four cycles or more a reference cycle
    assign line_running = line_cycles >= 9'sd4;

    hs_regs regs (
        .clk           (clk),
        .rst_n         (rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_write     (reg_write),
        .reg_read      (reg_read),
        .reg_rdata     (reg_rdata),
        .n             (n),
        .mode          (mode),
        .restart       (restart),
        .resume        (resume),
        .preset_ki     (preset_ki),
        .preset_kp     (preset_kp),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .trim          (trim),
        .lock          (lock),
        .lost          (lost),
        .fallback      (fallback),
        .state         (state_code),
        .coarse        (coarse),
        .fine          (fine),
        .gain          (cal_gain),
        .step          (step_used),
        .ki            (cal_ki),
        .kp            (cal_kp)
    );

    hs_band_search band_search (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (search_start),
        .n         (n),
        .count     (reading_count),
        .wrap      (reading_wrap),
        .done      (search_done),
        .coarse    (search_coarse),
        .fine      (search_fine),
        .step      (step),
        .lock_code (search_code),
        .slip_fast (slip_fast),
        .slip_slow (slip_slow),
        .line_cycles (line_cycles)
    );

    hs_gain_cal gain_cal (
        .clk             (clk),
        .rst_n           (rst_n),
        .start           (cal_start),
        .cancel          (cal_cancel),
        .applied_fine    (fine),
        .popcount        (reading_popcount),
        .valid           (reading_valid),
        .early           (reading_early),
        .late            (reading_late),
        .centring        (cal_centring),
        .freeze          (cal_freeze),
        .fine            (cal_fine),
        .done            (cal_done),
        .pass            (cal_pass),
        .gain            (cal_gain),
        .ki              (cal_ki),
        .kp              (cal_kp)
    );

    hs_lock_detect lock_detect (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (lock_enable),
        .clear         (lock_clear),
        .measuring     (measuring),
        .fine          (fine),
        .fallback      (fallback),
        .valid         (reading_valid),
        .early         (reading_early),
        .sign          (reading_sign),
        .lock          (locked),
        .steady_window (lock_steady),
        .window_sum    (lock_sum),
        .lost          (lock_lost)
    );

    hs_sequencer sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .restart       (restart),
        .resume        (resume),
        .mode          (mode),
        .popcount      (reading_popcount),
        .sign          (reading_sign),
        .valid         (reading_valid),
        .early         (reading_early),
        .late          (reading_late),
        .slip_fast     (slip_fast),
        .slip_slow     (slip_slow),
        .line_running  (line_running),
        .filter_fine   (filter_fine),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .preset_ki     (preset_ki),
        .preset_kp     (preset_kp),
        .search_start  (search_start),
        .search_done   (search_done),
        .search_coarse (search_coarse),
        .search_fine   (search_fine),
        .step          (step),
        .search_code   (search_code),
        .cal_start     (cal_start),
        .cal_cancel    (cal_cancel),
        .cal_centring  (cal_centring),
        .cal_freeze    (cal_freeze),
        .cal_fine      (cal_fine),
        .cal_done      (cal_done),
        .cal_pass      (cal_pass),
        .cal_ki        (cal_ki),
        .cal_kp        (cal_kp),
        .lock_enable   (lock_enable),
        .lock_clear    (lock_clear),
        .lock_lost     (lock_lost),
        .lock_steady   (lock_steady),
        .lock_sum      (lock_sum),
        .step_used     (step_used),
        .coarse        (coarse),
        .fine          (fine),
        .inj_en        (inj_en),
        .fallback      (fallback),
        .filter_rst_n  (filter_rst_n),
        .filter_preset (filter_preset),
        .ki            (ki),
        .kp            (kp),
        .lost          (lost),
        .state_code    (state_code),
        .trimmed       (trimmed),
        .measuring     (measuring),
        .bias_restart  (bias_restart)
    );

    assign lock = locked && lock_enable && trimmed && !measuring;

    // the filter's synchronous reset follows the sequencer, so it needs no tie to rst_n
    hs_filter filter (
        .clk      (clk),
        .rst_n    (filter_rst_n),
        .q        (q),
        .fallback (fallback),
        .valid    (valid_sampled),
        .early    (early_sampled),
        .late     (late_sampled),
        .hold     (1'b0),
        .preset   (filter_preset),
        .ki       (ki),
        .kp       (kp),
        .fine     (filter_fine),
        .integ    (integ),
        .popcount (reading_popcount)
    );

endmodule
