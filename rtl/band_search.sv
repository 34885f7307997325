module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [11:0] fb_count,
    input  logic        long_final,
    input  logic [3:0]  reach,
    input  logic [7:0]  settle,
    output logic        band_load,
    output logic [2:0]  band_next,
    output logic        busy,
    output logic        done,
    output logic        too_fast,
    output logic        too_slow,
    output logic [11:0] last_count
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        DECIDE
    } phase_t;

    phase_t      phase;
    logic [1:0]  step;
    logic [2:0]  code;
    logic [8:0]  timer;
    logic [11:0] start_count;
    logic [2:0]  trial_band;
    logic [12:0] trial_error;
    logic [2:0]  band;

    logic        final_window;
    logic [8:0]  window_cycles;
    logic [11:0] target;
    logic [11:0] measured;
    logic [12:0] error;
    logic [12:0] reach_counts;
    logic [12:0] error_magnitude;
    logic [12:0] trial_magnitude;
    logic        neighbour_nearer;
    logic        at_or_below;
    logic [2:0]  kept_code;
    logic [2:0]  kept_band;
    logic [12:0] kept_error;

    // the bit-0 trial and the neighbour count use the final window
    assign final_window = step >= 2'd2;
    assign window_cycles = (final_window && long_final) ? 9'd256 : 9'd128;
    assign target = (final_window && long_final) ? 12'd512 : 12'd256;
    assign reach_counts = (final_window && long_final) ? {8'd0, reach, 1'b0} : {9'd0, reach};

    assign measured = fb_count - start_count;
    assign error = {1'b0, last_count} - {1'b0, target};
    assign error_magnitude = error[12] ? -error : error;
    assign trial_magnitude = trial_error[12] ? -trial_error : trial_error;
    assign neighbour_nearer = error_magnitude < trial_magnitude;
    assign at_or_below = error[12] || error == '0;
    assign kept_code = at_or_below ? band : code;

    always_comb begin
        kept_band = trial_band;
        kept_error = trial_error;
        if (step == 2'd3 && neighbour_nearer) begin
            kept_band = band;
            kept_error = error;
        end
    end

    // the bank takes each band on the edge that loads it here, the kept one as busy falls
    always_comb begin
        band_load = 1'b0;
        band_next = band;
        if (start && !abort) begin
            band_load = 1'b1;
            band_next = 3'd4;
        end else if (phase == DECIDE && !abort) begin
            band_load = 1'b1;
            case (step)
                2'd0, 2'd1:
                    band_next = kept_code | (3'd2 >> step);
                2'd2:
                    if (!at_or_below)
                        band_next = band - 3'd1;
                    else if (band != 3'd7)
                        band_next = band + 3'd1;
                default:
                    band_next = kept_band;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            step <= '0;
            code <= '0;
            band <= '0;
            timer <= '0;
            start_count <= '0;
            trial_band <= '0;
            trial_error <= '0;
            done <= 1'b0;
            too_fast <= 1'b0;
            too_slow <= 1'b0;
            last_count <= '0;
        end else begin
            done <= 1'b0;
            band <= band_next;

            if (abort) begin
                phase <= IDLE;
            end else if (start) begin
                phase <= SETTLE;
                step <= '0;
                code <= '0;
                timer <= '0;
                too_fast <= 1'b0;
                too_slow <= 1'b0;
            end else begin
                case (phase)
                    SETTLE: begin
                        timer <= timer + 9'd1;
                        if (timer >= {1'b0, settle}) begin
                            timer <= '0;
                            start_count <= fb_count;
                            phase <= COUNT;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 9'd1;
                        if (timer == window_cycles - 9'd1) begin
                            timer <= '0;
                            last_count <= measured;
                            phase <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        phase <= SETTLE;
                        step <= step + 2'd1;
                        case (step)
                            2'd0, 2'd1:
                                code <= kept_code;

                            2'd2: begin
                                trial_band <= band;
                                trial_error <= error;
                                if (at_or_below && band == 3'd7) begin
                                    phase <= IDLE;
                                    done <= 1'b1;
                                    too_slow <= error_magnitude > reach_counts;
                                end
                            end

                            default: begin
                                phase <= IDLE;
                                done <= 1'b1;
                                too_fast <= !kept_error[12] && (kept_error > reach_counts);
                                too_slow <= kept_error[12] && (-kept_error > reach_counts);
                            end
                        endcase
                    end

                    default: ;
                endcase
            end
        end

    assign busy = phase != IDLE;

endmodule
