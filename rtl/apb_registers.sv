module apb_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    output logic        pready,
    output logic        pslverr,

    output logic        start,
    output logic        relock,
    output logic        manual,
    output logic [2:0]  band,
    output logic [3:0]  icp,
    output logic [3:0]  tolerance,
    output logic [3:0]  pwin_limit,
    output logic [7:0]  lock_windows,
    output logic        long_final,
    output logic [3:0]  reach,
    output logic [7:0]  settle,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lost,
    input  logic        fault,
    input  logic [1:0]  cause,
    input  logic        timed_out,
    input  logic        searched,
    input  logic        order,
    input  logic        search_busy,
    input  logic        search_load,
    input  logic [2:0]  search_band,
    input  logic [11:0] last_count,
    input  logic [11:0] pwin_count
);

    localparam logic [5:0] CTRL       = 6'h00;
    localparam logic [5:0] STATUS     = 6'h02;
    localparam logic [5:0] BAND       = 6'h04;
    localparam logic [5:0] LOCK_CFG   = 6'h06;
    localparam logic [5:0] SEARCH_CFG = 6'h08;
    localparam logic [5:0] COUNT      = 6'h0a;
    localparam logic [5:0] PWIN       = 6'h0c;

    localparam logic [3:0] ICP_RESET = 4'd4;

    // a lock window reads 31 to 33 at lock, so a count tolerance of 0 can never hold it
    localparam logic [3:0] TOLERANCE_MIN    = 4'd1;
    localparam logic [7:0] LOCK_WINDOWS_MIN = 8'd1;

    logic        lost_sticky;
    logic [3:0]  icp_codes [8];
    logic        setup;
    logic        access_write;
    logic        mapped;
    logic        read_only;
    logic        refused;
    logic        accepted;
    logic        thresholds_legal;
    logic [2:0]  written_band;
    logic [2:0]  band_next;
    logic [15:0] read_value;
    logic        icp_address;
    logic [2:0]  icp_index;

    assign setup = psel && !penable;
    assign access_write = psel && penable && pwrite;
    assign accepted = access_write && !pslverr;
    assign thresholds_legal = pwdata[3:0] >= TOLERANCE_MIN && pwdata[15:8] >= LOCK_WINDOWS_MIN;
    assign written_band = pwdata[2:0];
    assign pready = 1'b1;
    assign icp_address = paddr[5:4] == 2'b01 && !paddr[0];
    assign icp_index = paddr[3:1];

    // decode
    always_comb begin
        mapped = 1'b1;
        read_only = 1'b0;
        refused = 1'b0;
        read_value = '0;
        case (paddr)
            CTRL:       read_value = {13'd0, manual, relock, 1'b0};
            STATUS:     read_value = {4'd0, timed_out, order, searched, cause, fault, lost_sticky, lock, state};
            BAND: begin
                read_value = {13'd0, band};
                refused = !manual || search_busy;
            end
            LOCK_CFG: begin
                read_value = {lock_windows, pwin_limit, tolerance};
                refused = !thresholds_legal;
            end
            SEARCH_CFG: read_value = {settle, reach, 3'd0, long_final};
            COUNT: begin
                read_value = {4'd0, last_count};
                read_only = 1'b1;
            end
            PWIN: begin
                read_value = {4'd0, pwin_count};
                read_only = 1'b1;
            end
            default:
                if (icp_address)
                    read_value = {12'd0, icp_codes[icp_index]};
                else
                    mapped = 1'b0;
        endcase
    end

    assign pslverr = psel && penable && (!mapped || (pwrite && (read_only || refused)));

    // start acts on the edge of its own write, so a STATUS read right behind it already sees BIAS
    assign start = accepted && paddr == CTRL && pwdata[0];

    always_comb begin
        band_next = band;
        if (accepted && paddr == BAND)
            band_next = written_band;
        if (search_load)
            band_next = search_band;
    end

    // read data is registered in the setup phase
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            prdata <= '0;
        else if (setup && !pwrite)
            prdata <= read_value;
        else if (!psel)
            prdata <= '0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            relock <= 1'b1;
            manual <= 1'b0;
            band <= '0;
            tolerance <= 4'd1;
            pwin_limit <= 4'd1;
            lock_windows <= 8'd4;
            long_final <= 1'b0;
            reach <= 4'd9;
            settle <= 8'd16;
            lost_sticky <= 1'b0;
            icp <= ICP_RESET;
            for (int i = 0; i < 8; i++)
                icp_codes[i] <= ICP_RESET;
        end else begin
            band <= band_next;
            icp <= icp_codes[band_next];

            if (accepted) begin
                case (paddr)
                    CTRL: begin
                        relock <= pwdata[1];
                        manual <= pwdata[2];
                    end
                    STATUS:
                        if (pwdata[5])
                            lost_sticky <= 1'b0;
                    LOCK_CFG: begin
                        tolerance <= pwdata[3:0];
                        pwin_limit <= pwdata[7:4];
                        lock_windows <= pwdata[15:8];
                    end
                    SEARCH_CFG: begin
                        long_final <= pwdata[0];
                        reach <= pwdata[7:4];
                        settle <= pwdata[15:8];
                    end
                    default:
                        if (icp_address) begin
                            icp_codes[icp_index] <= pwdata[3:0];
                            if (icp_index == band_next)
                                icp <= pwdata[3:0];
                        end
                endcase
            end

            // a set of the sticky bit wins over its clear in the same cycle
            if (lost)
                lost_sticky <= 1'b1;
        end

endmodule
