// lissar SAR and interleave control
`timescale 1ns/1ps

module lissar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep,
    input  logic        cmp_p,
    input  logic        cmp_n,
    output logic        trk,
    output logic        trk_top,
    output logic        cr_on,
    output logic        ph,
    output logic        buf_on,
    output logic        hold,
    output logic        dac_en,
    output logic        pd,
    output logic        cmp_clk,
    output logic [14:0] msb,
    output logic [3:0]  lsb,
    output logic [7:0]  data,
    output logic        valid
);

    // Clock cycles from the wake edge to rise 0 of frame 0, for the bias lines and Vct
    localparam int WAKE_CYCLES = 24;

    localparam int FRAME_CYCLES = 12;
    localparam int COUNT_BITS = $clog2(WAKE_CYCLES > FRAME_CYCLES ? WAKE_CYCLES : FRAME_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_CYCLE = COUNT_BITS'(FRAME_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] WAKE_LAST = COUNT_BITS'(WAKE_CYCLES - 1);
    localparam logic [7:0] MID_CODE = 8'h80;
    localparam logic [7:0] LOW_RAIL = 8'h00;
    localparam logic [7:0] HIGH_RAIL = 8'hff;

    // Registers on the free-running clock
    logic       asleep;
    logic       word_valid;

    // Registers on the gated rising-edge clock
    logic [COUNT_BITS-1:0] cycle;

    // Registers on the rising-edge clock of the frame's control edges
    logic       idle;
    logic       stopping;
    logic       track;
    logic       buf_request;
    logic       cr_active;
    logic       guard;

    // Output word, on the gated clock of its one load a frame
    logic [7:0] word;

    // Registers on the falling-edge clock of the frame's control edges
    logic        holding;
    logic        dac_enable;
    logic        phase;
    logic        fire_window;

    // Registers on the gated falling-edge clock
    logic [7:0]  code;
    logic [14:0] units;

    logic [COUNT_BITS-1:0] next_cycle;
    logic        frame_start;
    logic        control_load;
    logic        switch_load;
    logic        word_load;
    logic        code_window;
    logic        units_window;
    logic        decision;
    logic [7:0]  next_code;
    logic [3:0]  next_upper;
    logic [14:0] next_units;

    // Clock gates
    logic clk_run;
    logic clk_control;
    logic clk_run_n;
    logic clk_switch;
    logic clk_code;
    logic clk_units;
    logic clk_word;

    // Count frame cycles, or the wake cycles while idle
    assign next_cycle = (idle ? cycle == WAKE_LAST : cycle == LAST_CYCLE) ? '0 : cycle + 1'b1;
    assign frame_start = idle ? cycle == WAKE_LAST : cycle == LAST_CYCLE && !stopping;

    // Enables of the gated clocks, each held by its gate's latch through the active clock phase.
    // The rising-edge control registers load only at rise 2, 3, 11 and 0, and at the end of the wake count.
    assign control_load = idle ? cycle == WAKE_LAST
                               : cycle == COUNT_BITS'(1) || cycle == COUNT_BITS'(2)
                                 || cycle == LAST_CYCLE - 1'b1 || cycle == LAST_CYCLE;
    // The falling-edge control registers load only at fall 2, 10 and 11.
    assign switch_load = !idle && (cycle == COUNT_BITS'(2) || cycle == LAST_CYCLE - 1'b1
                                   || cycle == LAST_CYCLE);
    assign word_load = !idle && cycle == LAST_CYCLE - 1'b1;
    assign code_window = !idle && cycle >= COUNT_BITS'(2);
    assign units_window = !idle && cycle >= COUNT_BITS'(2) && cycle <= COUNT_BITS'(6);

    // The gate's latch follows GATE while CLK is low, so clk_run passes a
    // rising edge only if asleep was low before it. The edge that raises
    // asleep still passes and parks the counter, and the edge at which asleep
    // falls does not, so the wake count starts at the edge after it.
    sg13g2_lgcp_1 run_gate (.CLK(clk), .GATE(~asleep), .GCLK(clk_run));

    // Rising-edge control registers, four loads a frame
    sg13g2_lgcp_1 control_gate (.CLK(clk_run), .GATE(control_load), .GCLK(clk_control));

    // Output word, one load a frame at rise 11
    sg13g2_lgcp_1 word_gate (.CLK(clk_run), .GATE(word_load), .GCLK(clk_word));

    // One inverted clock for the falling-edge registers, pulsed at fall 2 to fall 11
    assign clk_run_n = ~clk_run;
    sg13g2_lgcp_1 code_gate (.CLK(clk_run_n), .GATE(code_window), .GCLK(clk_code));

    // Falling-edge control registers, three loads a frame
    sg13g2_lgcp_1 switch_gate (.CLK(clk_run_n), .GATE(switch_load), .GCLK(clk_switch));

    // MSB units, pulsed at fall 2 to fall 6 only. Their code is final after
    // decision 4, and the MSB drivers float while dac_en is low.
    sg13g2_lgcp_1 units_gate (.CLK(clk_code), .GATE(units_window), .GCLK(clk_units));

    // Take an undecided comparator (both outputs equal) as a low decision
    assign decision = ~cmp_p & cmp_n;

    // Keep or clear the bit just decided and set the next trial. The upper
    // four bits count the MSB units, so the unit steps of 4, 2 and 1 are the
    // trials of bits 6, 5 and 4, and decision 4 keeps or drops the last unit.
    always_comb begin
        next_code = code;
        if (cycle == COUNT_BITS'(2) || cycle == LAST_CYCLE)
            next_code = MID_CODE;
        else begin
            for (int j = 0; j < 8; j++) begin
                if (cycle == COUNT_BITS'(10 - j)) begin
                    next_code[j] = decision;
                    if (j > 0)
                        next_code[j - 1] = 1'b1;
                end
            end
        end
    end

    // Decode the upper four bits to the unit thermometer
    assign next_upper = next_code[7:4];

    always_comb begin
        for (int i = 0; i < 15; i++)
            next_units[i] = (4'(i) < next_upper);
    end

    // Sleep sampler and power-down. asleep rises at the rising edge that would
    // have been rise 0 of the next frame, after the ph toggle at fall 11 has
    // reset the incoming residue capacitor with the bias still up. In sleep it
    // follows sleep, so it falls at the first rising edge that finds sleep low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            asleep     <= 1'b1;
            word_valid <= 1'b0;
        end else begin
            asleep     <= asleep ? sleep : stopping;
            word_valid <= word_load;
        end
    end

    // Rising edges: frame and wake count
    always_ff @(posedge clk_run or negedge rst_n) begin
        if (!rst_n)
            cycle <= '0;
        else
            cycle <= next_cycle;
    end

    // Rising edges: track, residue routing, guard and the end of a frame.
    // clk_control passes only the edges at which one of them may change.
    always_ff @(posedge clk_control or negedge rst_n) begin
        if (!rst_n) begin
            idle        <= 1'b1;
            stopping    <= 1'b0;
            track       <= 1'b0;
            buf_request <= 1'b0;
            cr_active   <= 1'b0;
            // Hold the buffer in reset and in sleep as after a rail code. Its
            // switched-capacitor CMFB is otherwise first set at fall 2 of frame 0,
            // and frame 0 tracks at whatever common mode the power-up left.
            guard       <= 1'b1;
        end else begin
            if (frame_start) begin
                idle        <= 1'b0;
                track       <= 1'b1;
                buf_request <= 1'b1;
                cr_active   <= 1'b1;
                guard       <= 1'b0;
            end else if (!idle) begin
                case (next_cycle)
                    '0: begin
                        idle     <= 1'b1;
                        stopping <= 1'b0;
                    end
                    COUNT_BITS'(2): track <= 1'b0;
                    COUNT_BITS'(3): buf_request <= 1'b0;

                    // A code at either rail may leave a residue of many LSB. Hold the
                    // buffer through the ph toggle to reset the incoming residue
                    // capacitor, so the next frame feeds back none. Sleep holds it the same way.
                    LAST_CYCLE: begin
                        cr_active <= 1'b0;
                        stopping  <= sleep;
                        guard     <= (code == LOW_RAIL) || (code == HIGH_RAIL) || sleep;
                    end
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            word <= 8'd0;
        else
            word <= code;
    end

    // Falling edges: SAR code
    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n)
            code <= 8'd0;
        else
            code <= next_code;
    end

    // Falling edges: hold, DAC enable, comparator window, interleave phase.
    // clk_switch passes only the edges at which one of them changes.
    always_ff @(posedge clk_switch or negedge rst_n) begin
        if (!rst_n) begin
            holding     <= 1'b0;
            dac_enable  <= 1'b0;
            phase       <= 1'b0;
            fire_window <= 1'b0;
        end else begin
            case (cycle)
                COUNT_BITS'(2): begin
                    holding     <= 1'b1;
                    dac_enable  <= 1'b1;
                    fire_window <= 1'b1;
                end
                COUNT_BITS'(10): fire_window <= 1'b0;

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

    always_ff @(posedge clk_units or negedge rst_n) begin
        if (!rst_n)
            units <= 15'd0;
        else
            units <= next_units;
    end

    assign trk     = track;
    assign trk_top = track;
    assign cr_on   = cr_active;
    assign ph      = phase;
    assign dac_en  = dac_enable;
    assign pd      = asleep;
    assign msb     = units;
    assign lsb     = code[3:0];
    assign data    = word;
    assign valid   = word_valid;

    // Keep the gate outputs free of glitches. guard rises at rise 11 while
    // holding is high and falls at rise 0 after holding has fallen, and
    // buf_request falls at rise 3 while hold is high. After a guard frame, a
    // sleep or a reset, hold falls as buf_request rises, and both take buf_on
    // towards high, so its only edge is the rising one. fire_window changes
    // only while clk is low.
    assign hold    = holding | guard;
    assign buf_on  = buf_request & ~hold;
    assign cmp_clk = clk & fire_window;

endmodule
