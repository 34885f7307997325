module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       relock,
    input  logic       manual,
    input  logic       order,
    input  logic       search_done,
    input  logic       search_too_fast,
    input  logic       search_too_slow,
    input  logic       lock,
    input  logic       lost,
    output logic [3:0] state,
    output logic       en_bias,
    output logic       en_vco,
    output logic       rst_div,
    output logic       preset,
    output logic       search_start,
    output logic       search_abort,
    output logic       detect_enable,
    output logic       searched,
    output logic       fault,
    output logic [1:0] cause,
    output logic       lost_pulse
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
    localparam logic [6:0] BIAS_CYCLES    = 7'd63;
    localparam logic [6:0] START_CYCLES   = 7'd32;
    localparam logic [6:0] RESTART_CYCLES = 7'd7;
    localparam logic [1:0] REVERSED_LIMIT = 2'd3;

    logic [6:0] timer;
    logic [1:0] reversed_starts;
    logic [3:0] after_start;

    assign after_start = (manual || (searched && !relock)) ? ACQUIRE : SEARCH;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            reversed_starts <= '0;
            searched <= 1'b0;
            fault <= 1'b0;
            cause <= '0;
            search_start <= 1'b0;
            search_abort <= 1'b0;
            lost_pulse <= 1'b0;
        end else begin
            search_start <= 1'b0;
            search_abort <= 1'b0;
            lost_pulse <= 1'b0;
            timer <= timer + 7'd1;

            if (start) begin
                state <= BIAS;
                timer <= '0;
                reversed_starts <= '0;
                searched <= 1'b0;
                fault <= 1'b0;
                cause <= '0;
                search_abort <= 1'b1;
            end else begin
                case (state)
                    BIAS:
                        if (timer == BIAS_CYCLES - 7'd1) begin
                            state <= START;
                            timer <= '0;
                        end

                    START:
                        if (timer == START_CYCLES - 7'd1) begin
                            timer <= '0;
                            if (order) begin
                                reversed_starts <= '0;
                                state <= after_start;
                                search_start <= after_start == SEARCH;
                            end else if (reversed_starts == REVERSED_LIMIT - 2'd1) begin
                                state <= FAULT;
                                fault <= 1'b1;
                                cause <= CAUSE_ORDER;
                            end else begin
                                reversed_starts <= reversed_starts + 2'd1;
                                state <= RESTART;
                            end
                        end

                    RESTART:
                        if (timer == RESTART_CYCLES - 7'd1) begin
                            state <= START;
                            timer <= '0;
                        end

                    SEARCH:
                        if (!order) begin
                            search_abort <= 1'b1;
                            state <= RESTART;
                            timer <= '0;
                        end else if (search_done) begin
                            if (search_too_fast || search_too_slow) begin
                                state <= FAULT;
                                fault <= 1'b1;
                                cause <= search_too_fast ? CAUSE_FAST : CAUSE_SLOW;
                            end else begin
                                searched <= 1'b1;
                                state <= ACQUIRE;
                            end
                        end

                    ACQUIRE:
                        if (!order) begin
                            state <= RESTART;
                            timer <= '0;
                        end else if (lock) begin
                            state <= LOCKED;
                        end

                    LOCKED:
                        if (lost || !order) begin
                            lost_pulse <= 1'b1;
                            timer <= '0;
                            if (!order) begin
                                state <= RESTART;
                            end else if (relock && !manual) begin
                                state <= SEARCH;
                                search_start <= 1'b1;
                            end else begin
                                state <= ACQUIRE;
                            end
                        end

                    default: ;
                endcase
            end
        end

    // outputs by state
    always_comb begin
        en_bias = state != IDLE && state != FAULT;
        en_vco = state == START || state == SEARCH || state == ACQUIRE || state == LOCKED;
        rst_div = !(state == SEARCH || state == ACQUIRE || state == LOCKED);
        preset = !(state == ACQUIRE || state == LOCKED);
        detect_enable = state == ACQUIRE || state == LOCKED;
    end

endmodule
