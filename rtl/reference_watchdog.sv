module reference_watchdog #(
    parameter int LIMIT = 48
) (
    input  logic clk,
    input  logic rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    input  logic armed,
    output logic stopped
);

    logic [1:0] heartbeat;
    logic [1:0] seen;
    logic       previous;
    logic [5:0] quiet_edges;

    // logic domain, a level that changes every four cycles while the reference runs
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            heartbeat <= '0;
        else
            heartbeat <= heartbeat + 2'd1;

    // fb domain
    synchroniser #(.WIDTH(2)) crossing (
        .clk(fb),
        .rst_n(fb_rst_n),
        .in({armed, heartbeat[1]}),
        .out(seen)
    );

    // stopped holds until the logic has dropped armed, so that lock cannot return on a stale window
    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            previous <= 1'b0;
            quiet_edges <= '0;
            stopped <= 1'b0;
        end else begin
            previous <= seen[0];
            if (seen[0] != previous)
                quiet_edges <= '0;
            else if (quiet_edges != 6'(LIMIT))
                quiet_edges <= quiet_edges + 6'd1;

            if (!seen[1])
                stopped <= 1'b0;
            else if (quiet_edges == 6'(LIMIT))
                stopped <= 1'b1;
        end

endmodule
