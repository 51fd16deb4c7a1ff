// Start-up trim search for the three loop-filter RC products.
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       short1,
    output logic       short23,
    output logic       cal,
    output logic       drive,
    output logic       en,
    output logic       done,
    output logic       limit
);

    logic [4:0] code_q;
    logic       short_q, hold_q, short23_q, cal_q, drive_q, en_q, done_q;
    logic       decided;

    typedef enum logic [1:0] {
        SHORT = 2'd0,
        RAMP  = 2'd1,
        HOLD  = 2'd2,
        RUN   = 2'd3
    } phase_t;

    logic   [1:0] sync;
    logic         rst_sync_n;
    phase_t       phase;
    logic   [2:0] bit_index;

    // RESET SYNCHRONISER
    // Reset is asserted at once and released on the second clock edge, so the
    // first trial always gets a whole shorting period.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end
    assign rst_sync_n = sync[1];

    // TRIAL SEQUENCE
    // A trial is two periods: the ramp, then the hold with the decision in its
    // first half and the short in its second.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase     <= SHORT;
            bit_index <= 3'd4;
            short_q   <= 1'b1;
            hold_q    <= 1'b0;
            short23_q <= 1'b1;
            cal_q     <= 1'b1;
            drive_q   <= 1'b0;
            en_q      <= 1'b0;
            done_q    <= 1'b0;
        end else begin
            case (phase)
                SHORT: begin
                    phase   <= RAMP;
                    short_q <= 1'b0;
                    drive_q <= 1'b1;
                end

                RAMP: begin
                    phase   <= HOLD;
                    hold_q  <= 1'b1;
                    drive_q <= 1'b0;
                end

                HOLD: begin
                    hold_q <= 1'b0;
                    if (bit_index == 3'd0) begin
                        phase     <= RUN;
                        short23_q <= 1'b0;
                        cal_q     <= 1'b0;
                        en_q      <= 1'b1;
                        done_q    <= 1'b1;
                    end else begin
                        phase     <= RAMP;
                        drive_q   <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                    end
                end

                default: phase <= RUN;
            endcase
        end
    end

    // DECISION
    // The comparator is clocked while clk is high in the hold, and its answer is
    // taken at the falling edge. The next bit is set at the same edge, while
    // integrator 1 is shorted.
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code_q  <= 5'b10000;
            decided <= 1'b0;
        end else begin
            decided <= hold_q;
            if (hold_q) begin
                // A ramp under the threshold means the capacitor is too large.
                if (!cmp) code_q[bit_index] <= 1'b0;
                if (bit_index != 3'd0) code_q[bit_index - 1] <= 1'b1;
            end
        end
    end

    // OUTPUTS
    // The reset levels are also forced combinationally while rst_n is low. A reset that is
    // low from power-up gives the flops no edge, so without this the analog side would
    // see undefined levels until the first clock edge.
    assign code    = rst_n ? code_q : 5'b10000;
    // Only one input of short1 changes at any clock edge, so it cannot glitch.
    assign short1  = short_q | (hold_q & decided) | ~rst_n;
    assign short23 = short23_q | ~rst_n;
    assign cal     = cal_q | ~rst_n;
    assign drive   = drive_q & rst_n;
    assign en      = en_q & rst_n;
    assign done    = done_q & rst_n;
    assign limit   = done_q & rst_n & (code_q == 5'd0 || code_q == 5'd31);

endmodule
