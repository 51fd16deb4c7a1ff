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
    output logic       done
);

    logic [4:0] code_q;
    logic       short1_q, short23_q, cal_q, drive_q, en_q, done_q;

    typedef enum logic [2:0] {
        SHORT  = 3'd0,
        RAMP   = 3'd1,
        HOLD   = 3'd2,
        FINISH = 3'd3,
        RUN    = 3'd4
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

    // SEARCH
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase     <= SHORT;
            bit_index <= 3'd4;
            code_q    <= 5'b10000;
            short1_q  <= 1'b1;
            short23_q <= 1'b1;
            cal_q     <= 1'b1;
            drive_q   <= 1'b0;
            en_q      <= 1'b0;
            done_q    <= 1'b0;
        end else begin
            case (phase)
                SHORT: begin
                    phase    <= RAMP;
                    short1_q <= 1'b0;
                    drive_q  <= 1'b1;
                end

                RAMP: begin
                    phase   <= HOLD;
                    drive_q <= 1'b0;
                end

                HOLD: begin
                    // A ramp under the threshold means the capacitor is too large.
                    if (!cmp) code_q[bit_index] <= 1'b0;

                    if (bit_index == 3'd0) begin
                        phase    <= FINISH;
                        short1_q <= 1'b1;
                    end else begin
                        phase                 <= SHORT;
                        short1_q              <= 1'b1;
                        bit_index             <= bit_index - 3'd1;
                        code_q[bit_index - 1] <= 1'b1;
                    end
                end

                // Clear the last ramp before the loop takes over.
                FINISH: begin
                    phase     <= RUN;
                    short1_q  <= 1'b0;
                    short23_q <= 1'b0;
                    cal_q     <= 1'b0;
                    en_q      <= 1'b1;
                    done_q    <= 1'b1;
                end

                default: phase <= RUN;
            endcase
        end
    end

    // OUTPUTS
    // The reset levels are also forced combinationally while rst_n is low. A reset that is
    // low from power-up gives the flops no edge, so without this the analog side would
    // see undefined levels until the first clock edge.
    assign code    = rst_n ? code_q : 5'b10000;
    assign short1  = short1_q | ~rst_n;
    assign short23 = short23_q | ~rst_n;
    assign cal     = cal_q | ~rst_n;
    assign drive   = drive_q & rst_n;
    assign en      = en_q & rst_n;
    assign done    = done_q & rst_n;

endmodule
