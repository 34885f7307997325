module bloquad_logic (
    input  logic        clk_ref,
    input  logic        rst_n,
    output logic        clk_logic,

    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    output logic        pready,
    output logic        pslverr,

    input  logic        fb,
    input  logic        pwin,
    input  logic        order,

    output logic        en_bias,
    output logic        en_vco,
    output logic        rst_div,
    output logic        preset,
    output logic        clk_en,
    output logic [2:0]  band,
    output logic [3:0]  icp,
    output logic        lock,
    output logic        fault
);

    logic        rst_ref_n;
    logic        rst_logic_n;
    logic        rst_fb_n;
    logic [11:0] fb_count;
    logic [11:0] pwin_count;
    logic        order_sync;
    logic        order_filtered;

    logic        start;
    logic        relock;
    logic        manual;
    logic [3:0]  tolerance;
    logic [3:0]  pwin_limit;
    logic [7:0]  lock_windows;
    logic        long_final;
    logic [3:0]  reach;
    logic [7:0]  settle;

    logic [3:0]  state;
    logic        search_start;
    logic        search_abort;
    logic        search_busy;
    logic        search_load;
    logic [2:0]  search_next;
    logic        search_done;
    logic        search_too_fast;
    logic        search_too_slow;
    logic [11:0] last_count;
    logic        detect_enable;
    logic        detect_lock;
    logic        detect_lost;
    logic        count_failed;
    logic        searched;
    logic [1:0]  cause;
    logic        timed_out;
    logic        lost_pulse;
    logic        locked;
    logic        reference_stopped;

    // clocks and resets
    clock_divider divider (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .clk_logic(clk_logic)
    );

    reset_synchroniser reference_reset (
        .clk(clk_ref),
        .rst_n(rst_n),
        .rst_sync_n(rst_ref_n)
    );

    reset_synchroniser logic_reset (
        .clk(clk_logic),
        .rst_n(rst_n),
        .rst_sync_n(rst_logic_n)
    );

    reset_synchroniser fb_reset (
        .clk(fb),
        .rst_n(rst_n),
        .rst_sync_n(rst_fb_n)
    );

    // counts from the analog side
    crossing_counter fb_counter (
        .source_clk(fb),
        .source_rst_n(rst_fb_n),
        .count_enable(1'b1),
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .count(fb_count)
    );

    crossing_counter pwin_counter (
        .source_clk(clk_ref),
        .source_rst_n(rst_ref_n),
        .count_enable(pwin),
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .count(pwin_count)
    );

    synchroniser order_synchroniser (
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .in(order),
        .out(order_sync)
    );

    // control
    sequencer control (
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .start(start),
        .relock(relock),
        .manual(manual),
        .order(order_sync),
        .lock_windows(lock_windows),
        .search_done(search_done),
        .search_too_fast(search_too_fast),
        .search_too_slow(search_too_slow),
        .lock_detected(detect_lock),
        .lost(detect_lost),
        .count_failed(count_failed),
        .state(state),
        .en_bias(en_bias),
        .en_vco(en_vco),
        .rst_div(rst_div),
        .preset(preset),
        .clk_en(clk_en),
        .lock(locked),
        .search_start(search_start),
        .search_abort(search_abort),
        .detect_enable(detect_enable),
        .searched(searched),
        .fault(fault),
        .cause(cause),
        .timed_out(timed_out),
        .lost_pulse(lost_pulse),
        .order_filtered(order_filtered)
    );

    band_search search (
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .start(search_start),
        .abort(search_abort),
        .fb_count(fb_count),
        .long_final(long_final),
        .reach(reach),
        .settle(settle),
        .band_load(search_load),
        .band_next(search_next),
        .busy(search_busy),
        .done(search_done),
        .too_fast(search_too_fast),
        .too_slow(search_too_slow),
        .last_count(last_count)
    );

    lock_detect detector (
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .enable(detect_enable),
        .fb_count(fb_count),
        .pwin_count(pwin_count),
        .order(order_filtered),
        .tolerance(tolerance),
        .pwin_limit(pwin_limit),
        .lock_windows(lock_windows),
        .lock(detect_lock),
        .lost(detect_lost),
        .count_failed(count_failed)
    );

    // lock is cleared from fb when the reference, and with it clk_logic, stops
    reference_watchdog watchdog (
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .fb(fb),
        .fb_rst_n(rst_fb_n),
        .armed(locked),
        .stopped(reference_stopped)
    );

    assign lock = locked && !reference_stopped;

    // registers
    apb_registers registers (
        .clk(clk_logic),
        .rst_n(rst_logic_n),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .pready(pready),
        .pslverr(pslverr),
        .start(start),
        .relock(relock),
        .manual(manual),
        .band(band),
        .icp(icp),
        .tolerance(tolerance),
        .pwin_limit(pwin_limit),
        .lock_windows(lock_windows),
        .long_final(long_final),
        .reach(reach),
        .settle(settle),
        .state(state),
        .lock(lock),
        .lost(lost_pulse),
        .fault(fault),
        .cause(cause),
        .timed_out(timed_out),
        .searched(searched),
        .order(order_sync),
        .search_busy(search_busy),
        .search_load(search_load),
        .search_band(search_next),
        .last_count(last_count),
        .pwin_count(pwin_count)
    );

endmodule
