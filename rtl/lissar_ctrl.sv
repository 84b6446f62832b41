// lissar SAR and interleave control
`timescale 1ns/1ps

module lissar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp_p,
    input  logic        cmp_n,
    output logic        trk,
    output logic        trk_top,
    output logic        cr_on,
    output logic        ph,
    output logic        buf_on,
    output logic        hold,
    output logic        dac_en,
    output logic        cmp_clk,
    output logic [14:0] msb,
    output logic [3:0]  lsb,
    output logic [7:0]  data,
    output logic        valid
);

    localparam logic [3:0]  LAST_CYCLE = 4'd11;
    localparam logic [3:0]  IDLE = 4'd15;
    localparam logic [7:0]  MID_CODE = 8'h80;
    localparam logic [7:0]  LOW_RAIL = 8'h00;
    localparam logic [7:0]  HIGH_RAIL = 8'hff;

    // Cycle counter and rising-edge controls
    logic [3:0] cycle;
    logic       track;
    logic       buf_request;
    logic       cr_active;
    logic [7:0] word;
    logic       word_valid;
    logic       guard;

    // Falling-edge controls and code registers
    logic        holding;
    logic        dac_enable;
    logic        phase;
    logic        fire_window;
    logic [7:0]  code;
    logic [14:0] units;

    logic [3:0]  next_cycle;
    logic        decision;
    logic [7:0]  next_code;
    logic [3:0]  next_upper;
    logic [14:0] next_units;

    assign next_cycle = (cycle >= LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

    // Take an undecided comparator (both outputs equal) as a low decision
    assign decision = ~cmp_p & cmp_n;

    // Keep or clear the bit just decided and set the next trial. The upper
    // four bits count the MSB units, so the unit steps of 4, 2 and 1 are the
    // trials of bits 6, 5 and 4, and decision 4 keeps or drops the last unit.
    always_comb begin
        next_code = code;
        case (cycle)
            4'd2, LAST_CYCLE: next_code = MID_CODE;
            4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10: begin
                for (int j = 0; j < 8; j++) begin
                    if (cycle == 4'(10 - j)) begin
                        next_code[j] = decision;
                        if (j > 0)
                            next_code[j - 1] = 1'b1;
                    end
                end
            end
            default: ;
        endcase
    end

    // Decode the upper four bits to the unit thermometer
    assign next_upper = next_code[7:4];

    always_comb begin
        for (int i = 0; i < 15; i++)
            next_units[i] = (4'(i) < next_upper);
    end

    // Rising edges: track, residue routing, output word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= IDLE;
            track       <= 1'b0;
            buf_request <= 1'b0;
            cr_active   <= 1'b0;
            word        <= 8'd0;
            word_valid  <= 1'b0;
            // Hold the buffer in reset as after a rail code. Its switched-capacitor
            // CMFB is otherwise first set at fall 2 of frame 0, and frame 0 tracks
            // at whatever common mode the power-up left.
            guard       <= 1'b1;
        end else begin
            cycle <= next_cycle;
            case (next_cycle)
                4'd0: begin
                    track       <= 1'b1;
                    buf_request <= 1'b1;
                    cr_active   <= 1'b1;
                    word_valid  <= 1'b0;
                    guard       <= 1'b0;
                end
                4'd2: track <= 1'b0;
                4'd3: buf_request <= 1'b0;
                // A code at either rail may leave a residue of many LSB. Hold the buffer
                // through the ph toggle to reset the incoming residue capacitor, so the
                // next frame feeds back none.
                LAST_CYCLE: begin
                    cr_active  <= 1'b0;
                    word       <= code;
                    word_valid <= 1'b1;
                    guard      <= (code == LOW_RAIL) || (code == HIGH_RAIL);
                end
                default: ;
            endcase
        end
    end

    // Falling edges: hold, DAC code, comparator window, interleave phase
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holding     <= 1'b0;
            dac_enable  <= 1'b0;
            phase       <= 1'b0;
            fire_window <= 1'b0;
            code        <= 8'd0;
            units       <= 15'd0;
        end else begin
            code  <= next_code;
            units <= next_units;
            case (cycle)
                4'd2: begin
                    holding     <= 1'b1;
                    dac_enable  <= 1'b1;
                    fire_window <= 1'b1;
                end
                4'd10: fire_window <= 1'b0;

                // The DAC ignores the mid-scale reload while dac_en is low
                LAST_CYCLE: begin
                    holding    <= 1'b0;
                    dac_enable <= 1'b0;
                    phase      <= ~phase;
                end
                default: ;
            endcase
        end
    end

    assign trk     = track;
    assign trk_top = track;
    assign cr_on   = cr_active;
    assign ph      = phase;
    assign dac_en  = dac_enable;
    assign msb     = units;
    assign lsb     = code[3:0];
    assign data    = word;
    assign valid   = word_valid;

    // Keep the gate outputs free of glitches. guard rises at rise 11 while
    // holding is high and falls at rise 0 after holding has fallen, and
    // buf_request falls at rise 3 while hold is high. After a guard frame hold
    // falls as buf_request rises, and both take buf_on towards high, so its
    // only edge is the rising one. fire_window changes only while clk is low.
    assign hold    = holding | guard;
    assign buf_on  = buf_request & ~hold;
    assign cmp_clk = clk & fire_window;

endmodule
