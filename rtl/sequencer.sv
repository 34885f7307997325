module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       relock,
    input  logic       manual,
    input  logic       order,
    input  logic [7:0] lock_windows,
    input  logic       search_done,
    input  logic       search_too_fast,
    input  logic       search_too_slow,
    input  logic       lock_detected,
    input  logic       lost,
    input  logic       count_failed,
    output logic [3:0] state,
    output logic       en_bias,
    output logic       en_vco,
    output logic       rst_div,
    output logic       preset,
    output logic       clk_en,
    output logic       lock,
    output logic       search_start,
    output logic       search_abort,
    output logic       detect_enable,
    output logic       searched,
    output logic       fault,
    output logic [1:0] cause,
    output logic       timed_out,
    output logic       lost_pulse,
    output logic       order_filtered
);

    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] START   = 4'd2;
    localparam logic [3:0] RESTART = 4'd3;
    localparam logic [3:0] SEARCH  = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] LOCKED  = 4'd6;
    localparam logic [3:0] FAULT   = 4'd7;

    localparam logic [1:0] CAUSE_FAST  = 2'd1;
    localparam logic [1:0] CAUSE_SLOW  = 2'd2;
    localparam logic [1:0] CAUSE_ORDER = 2'd3;

    // waits in 16 ns logic cycles: 1 us, 0.5 us and 100 ns rounded up
    localparam logic [13:0] BIAS_CYCLES    = 14'd63;
    localparam logic [13:0] START_CYCLES   = 14'd32;
    localparam logic [13:0] RESTART_CYCLES = 14'd7;
    localparam logic [1:0]  REVERSED_LIMIT = 2'd3;

    // ACQUIRE gives up after twice the lock windows plus this many more, each 16 logic cycles, so
    // that a count restarted by one bad window late in the count can still end in lock
    localparam logic [9:0] ACQUIRE_SPARE_WINDOWS = 10'd8;

    // order counts as low only after this many low reads in a row, since a restart costs a whole
    // band search while a real reversal holds order low until the oscillator stops
    localparam logic [2:0] ORDER_LOW_READS = 3'd4;

    logic [13:0] timer;
    logic [1:0]  reversed_starts;
    logic [13:0] acquire_cycles;
    logic [2:0]  order_low_reads;
    logic [3:0]  after_start;
    logic        search_again;

    logic [3:0]  state_next;
    logic [13:0] timer_next;
    logic [1:0]  reversed_next;
    logic        searched_next;
    logic        fault_next;
    logic [1:0]  cause_next;
    logic        timed_out_next;
    logic        lost_next;
    logic        running_next;

    assign after_start = (manual || (searched && !relock)) ? ACQUIRE : SEARCH;
    assign search_again = relock && !manual;
    assign acquire_cycles = {({1'b0, lock_windows, 1'b0} + ACQUIRE_SPARE_WINDOWS), 4'd0};
    assign order_filtered = order_low_reads != ORDER_LOW_READS;

    // order filter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            order_low_reads <= '0;
        else if (order)
            order_low_reads <= '0;
        else if (order_low_reads != ORDER_LOW_READS)
            order_low_reads <= order_low_reads + 3'd1;

    // next state
    // search_start and search_abort are left unregistered, so that band search and the bank's band
    // change on the same edge as the state
    always_comb begin
        state_next = state;
        timer_next = timer + 14'd1;
        reversed_next = reversed_starts;
        searched_next = searched;
        fault_next = fault;
        cause_next = cause;
        timed_out_next = timed_out;
        search_start = 1'b0;
        search_abort = 1'b0;
        lost_next = 1'b0;

        if (start) begin
            state_next = BIAS;
            timer_next = '0;
            reversed_next = '0;
            searched_next = 1'b0;
            fault_next = 1'b0;
            cause_next = '0;
            timed_out_next = 1'b0;
            search_abort = 1'b1;
        end else begin
            case (state)
                BIAS:
                    if (timer == BIAS_CYCLES - 14'd1) begin
                        state_next = START;
                        timer_next = '0;
                    end

                START:
                    if (timer == START_CYCLES - 14'd1) begin
                        timer_next = '0;
                        if (order_filtered) begin
                            reversed_next = '0;
                            state_next = after_start;
                            search_start = after_start == SEARCH;
                        end else if (reversed_starts == REVERSED_LIMIT - 2'd1) begin
                            state_next = FAULT;
                            fault_next = 1'b1;
                            cause_next = CAUSE_ORDER;
                        end else begin
                            reversed_next = reversed_starts + 2'd1;
                            state_next = RESTART;
                        end
                    end

                RESTART:
                    if (timer == RESTART_CYCLES - 14'd1) begin
                        state_next = START;
                        timer_next = '0;
                    end

                SEARCH:
                    if (!order_filtered) begin
                        search_abort = 1'b1;
                        state_next = RESTART;
                        timer_next = '0;
                    end else if (search_done) begin
                        timer_next = '0;
                        if (search_too_fast || search_too_slow) begin
                            state_next = FAULT;
                            fault_next = 1'b1;
                            cause_next = search_too_fast ? CAUSE_FAST : CAUSE_SLOW;
                        end else begin
                            searched_next = 1'b1;
                            state_next = ACQUIRE;
                        end
                    end

                ACQUIRE:
                    if (!order_filtered) begin
                        state_next = RESTART;
                        timer_next = '0;
                    end else if (lock_detected) begin
                        state_next = LOCKED;
                    end else if (timer == acquire_cycles - 14'd1) begin
                        timer_next = '0;
                        if (search_again) begin
                            state_next = SEARCH;
                            search_start = 1'b1;
                        end else begin
                            state_next = FAULT;
                            fault_next = 1'b1;
                            timed_out_next = 1'b1;
                        end
                    end

                // a loss with a good count keeps the band, since the loop only lost phase
                LOCKED:
                    if (lost || !order_filtered) begin
                        lost_next = 1'b1;
                        timer_next = '0;
                        if (!order_filtered) begin
                            state_next = RESTART;
                        end else if (count_failed && search_again) begin
                            state_next = SEARCH;
                            search_start = 1'b1;
                        end else begin
                            state_next = ACQUIRE;
                        end
                    end

                default: ;
            endcase
        end
    end

    assign running_next = state_next == START || state_next == SEARCH || state_next == ACQUIRE || state_next == LOCKED;

    // registers, the analog controls decoded from the next state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            reversed_starts <= '0;
            searched <= 1'b0;
            fault <= 1'b0;
            cause <= '0;
            timed_out <= 1'b0;
            lost_pulse <= 1'b0;
            en_bias <= 1'b0;
            en_vco <= 1'b0;
            rst_div <= 1'b1;
            preset <= 1'b1;
            clk_en <= 1'b0;
            lock <= 1'b0;
            detect_enable <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            reversed_starts <= reversed_next;
            searched <= searched_next;
            fault <= fault_next;
            cause <= cause_next;
            timed_out <= timed_out_next;
            lost_pulse <= lost_next;
            en_bias <= state_next != IDLE && state_next != FAULT;
            en_vco <= running_next;
            rst_div <= !(state_next == SEARCH || state_next == ACQUIRE || state_next == LOCKED);
            preset <= !(state_next == ACQUIRE || state_next == LOCKED);
            clk_en <= running_next && (clk_en || state_next == LOCKED);
            lock <= state_next == LOCKED;
            detect_enable <= state_next == ACQUIRE || state_next == LOCKED;
        end

endmodule
