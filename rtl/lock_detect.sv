module lock_detect #(
    parameter int WINDOW = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [11:0] fb_count,
    input  logic [11:0] pwin_count,
    input  logic        order,
    input  logic [3:0]  tolerance,
    input  logic [3:0]  pwin_limit,
    input  logic [7:0]  lock_windows,
    output logic        lock,
    output logic        lost,
    output logic        count_failed
);

    // a window of WINDOW logic cycles spans twice as many reference cycles
    localparam logic [11:0] EXPECTED = 12'(2 * WINDOW);

    logic [4:0]  timer;
    logic [11:0] fb_start;
    logic [11:0] pwin_start;
    logic [7:0]  good_windows;

    logic [11:0] fb_measured;
    logic [11:0] pwin_measured;
    logic [11:0] fb_error;
    logic        window_end;
    logic        count_good;
    logic        window_good;

    assign fb_measured = fb_count - fb_start;
    assign pwin_measured = pwin_count - pwin_start;
    assign fb_error = (fb_measured >= EXPECTED) ? fb_measured - EXPECTED : EXPECTED - fb_measured;
    assign window_end = timer == 5'(WINDOW - 1);
    assign count_good = fb_error <= {8'd0, tolerance};
    assign window_good = count_good && (pwin_measured <= {8'd0, pwin_limit}) && order;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer <= '0;
            fb_start <= '0;
            pwin_start <= '0;
            good_windows <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
            count_failed <= 1'b0;
        end else begin
            lost <= 1'b0;
            count_failed <= 1'b0;

            if (!enable) begin
                timer <= '0;
                fb_start <= fb_count;
                pwin_start <= pwin_count;
                good_windows <= '0;
                lock <= 1'b0;
            end else if (lock && !order) begin
                lost <= 1'b1;
                lock <= 1'b0;
                good_windows <= '0;
            end else begin
                timer <= timer + 5'd1;
                if (window_end) begin
                    timer <= '0;
                    fb_start <= fb_count;
                    pwin_start <= pwin_count;
                    if (window_good) begin
                        if (good_windows != 8'hff)
                            good_windows <= good_windows + 8'd1;
                        if (good_windows + 8'd1 >= lock_windows)
                            lock <= 1'b1;
                    end else begin
                        good_windows <= '0;
                        if (lock) begin
                            lost <= 1'b1;
                            count_failed <= !count_good;
                        end
                        lock <= 1'b0;
                    end
                end
            end
        end

endmodule
