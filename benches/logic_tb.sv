// lissar_ctrl around the real-number model
`timescale 1ns/1ps

module logic_tb;

    localparam real HALF = 1000.0 / 24.0;
    localparam real PERIOD = 2.0 * HALF;
    localparam real TOLERANCE = 0.01;
    localparam real SETTLE_MIN = 35.0;
    localparam int  CODES = 256;

    // Every input is held for DISCARD frames and then KEPT frames. A code is the
    // input plus r[n] - G r[n-1] with the residue r in (-1, 0] LSB, so each code
    // lies within (-1, G) LSB of the input, and the mean of N codes, which
    // telescopes to (1 - G) times the mean residue plus (r[N] - G r[0]) / N,
    // lies within -(1 - G)(N - 1)/N - 1/N to G/N of it.
    localparam int  DISCARD = 2;
    localparam int  KEPT = 8;
    localparam real EDGE = 1.0e-6;

    // Sleep cases
    localparam int  LAST_CYCLE = 11;
    localparam int  LONG_SLEEP = 100;
    localparam int  SLEEPS = 15;

    // Ramp of the slow-ramp section, in LSB per frame
    localparam real RAMP_FROM = -131.0;
    localparam real RAMP_TO = 131.0;
    localparam real RAMP_STEP = 0.1;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        sleep = 1'b0;
    logic        cmp_p, cmp_n;
    logic        trk, trk_top, cr_on, ph, buf_on, hold, dac_en, pd, cmp_clk, valid;
    logic [14:0] msb;
    logic [3:0]  lsb;
    logic [7:0]  data;
    real         vin = 0.0;

    lissar_ctrl dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .cmp_p(cmp_p), .cmp_n(cmp_n),
        .trk(trk), .trk_top(trk_top), .cr_on(cr_on), .ph(ph), .buf_on(buf_on),
        .hold(hold), .dac_en(dac_en), .pd(pd), .cmp_clk(cmp_clk), .msb(msb), .lsb(lsb),
        .data(data), .valid(valid)
    );

    lissar_model model (
        .vin(vin), .trk(trk), .trk_top(trk_top), .cr_on(cr_on), .ph(ph), .buf_on(buf_on),
        .hold(hold), .dac_en(dac_en), .pd(pd), .cmp_clk(cmp_clk), .msb(msb), .lsb(lsb),
        .cmp_p(cmp_p), .cmp_n(cmp_n)
    );

    always #(HALF) clk = ~clk;

    // Check counts
    int checks = 0;
    int failures = 0;
    int shown = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (shown < 50) begin
                shown++;
                $display("FAIL at %0.3f ns: %s", $realtime, what);
            end
        end
    endtask

    function automatic bit near(input real a, input real b);
        return (a - b < TOLERANCE) && (b - a < TOLERANCE);
    endfunction

    // The bench clock drifts by a fraction of a ps each half period, so count
    // whole cycles over long stretches
    function automatic bit cycles_apart(input real a, input real b, input int cycles);
        return (b - a - cycles * PERIOD < HALF / 2.0) && (cycles * PERIOD - (b - a) < HALF / 2.0);
    endfunction

    function automatic int units_on(input logic [14:0] units);
        int count = 0;
        for (int i = 0; i < 15; i++)
            count += units[i];
        return count;
    endfunction

    function automatic bit outputs_known();
        return (^{trk, trk_top, cr_on, ph, buf_on, hold, dac_en, pd, cmp_clk,
                  msb, lsb, data, valid}) !== 1'bx;
    endfunction

    // LSB size and loop gain from the model's parameter set
    real vref = 0.0;
    real gain = -1.0;
    real lsb_v;
    real mean_low, mean_high;

    initial begin
        if (!$value$plusargs("vref=%f", vref) || vref <= 0.0)
            $fatal(1, "logic_tb: +vref=V not given");
        if (!$value$plusargs("gain=%f", gain) || gain <= 0.0 || gain >= 1.0)
            $fatal(1, "logic_tb: +gain=G in (0, 1) not given");
        lsb_v = 2.0 * vref / CODES;
        mean_low = (1.0 - gain) * (KEPT - 1) / KEPT + 1.0 / KEPT + EDGE;
        mean_high = gain / KEPT + EDGE;
    end

    // Frame bookkeeping
    real level = 0.0;
    real sampled_level = 0.0;
    real trk_rise = -1.0, trk_fall = -1.0, trk_change = -1.0;
    real load_time = -1.0, dac_move = -1.0, fire_rise = -1.0;
    real hold_rise = -1.0, hold_fall = -1.0, cr_rise = -1.0, cr_fall = -1.0;
    real valid_rise = -1.0;
    int  fires = 0;
    int  ph_toggles = 0;
    int  frames = 0;
    bit  frame_done = 1'b0;
    bit  guarded = 1'b0;
    bit  after_guard = 1'b1;
    bit  reset_hold = 1'b1;
    int  guard_frames = 0;

    // Sleep bookkeeping: pd as the bench expects it, the rise 11 that saw sleep
    // high, and the quiet stretch from sleep entry or reset to frame 0
    int  wake_cycles;
    bit  asleep = 1'b1;
    bit  stopping = 1'b0;
    bit  slept = 1'b0;
    bit  quiet = 1'b1;
    real quiet_from = 0.0;
    real sleep_edge = -1.0, wake_edge = -1.0, clock_rise = -1.0;
    int  words_in_frame = 0;
    int  word_pulses = 0, code_pulses = 0;
    int  sleeps = 0, wakes = 0, sleep_cycles = 0;

    wire monitoring = (rst_n === 1'b1);

    initial
        wake_cycles = dut.WAKE_CYCLES;

    // Set the input for each frame as tracking starts
    always @(posedge trk) begin
        vin = level * lsb_v;
        frames++;
    end

    always @(negedge trk_top)
        sampled_level = level;

    // Check for unknown outputs on every clock edge
    always @(clk) begin
        #0.001;
        if (monitoring)
            check(outputs_known(), "an output is X or Z");
    end

    // Check the track pulse
    always @(trk) begin
        trk_change = $realtime;
        #0.001;
        check(trk_top === trk, "trk_top differs from trk");
        if (monitoring && trk) begin
            if (frame_done) begin
                check(ph_toggles == 1, $sformatf("ph toggled %0d times in the last frame", ph_toggles));
                check(words_in_frame == 1, $sformatf("%0d words in the last frame", words_in_frame));
                check(word_pulses == 1 && code_pulses == 10,
                      $sformatf("last frame clocked the word %0d and the code %0d times, not 1 and 10",
                                word_pulses, code_pulses));
            end
            if (quiet) begin
                check(wake_edge > quiet_from && cycles_apart(wake_edge, trk_change, wake_cycles),
                      $sformatf("frame 0 started %0.3f ns after the wake edge, not %0d cycles",
                                trk_change - wake_edge, wake_cycles));
                quiet = 1'b0;
            end
            check(pd === 1'b0, "a frame started with pd high");
            trk_rise = trk_change;
            frame_done = 1'b0;
            fires = 0;
            ph_toggles = 0;
            words_in_frame = 0;
            word_pulses = 0;
            code_pulses = 0;
            check(cr_on === 1'b1 && buf_on === 1'b1, "cr_on and buf_on do not rise with trk");
        end else if (monitoring) begin
            trk_fall = trk_change;
            check(near(trk_fall - trk_rise, 2.0 * PERIOD),
                  $sformatf("trk high for %0.3f ns", trk_fall - trk_rise));
        end
    end

    // Check that no DAC control moves while trk is high, nor on its edges
    real moved;

    always @(msb or lsb or dac_en or ph) begin
        moved = $realtime;
        if (monitoring) begin
            #0.001;
            check(trk === 1'b0 && trk_change < moved - TOLERANCE,
                  $sformatf("DAC control moved while trk was high (msb %h lsb %h dac_en %b ph %b)",
                            msb, lsb, dac_en, ph));
            check(msb === 15'((1 << units_on(msb)) - 1), $sformatf("msb %h is no thermometer", msb));
        end
    end

    always @(msb or lsb or dac_en)
        dac_move = $realtime;

    // Check the mid-scale load
    always @(posedge dac_en) begin
        load_time = $realtime;
        #0.001;
        if (monitoring) begin
            check(msb === 15'h00ff && lsb === 4'h0,
                  $sformatf("load is msb %h lsb %h, not mid-scale", msb, lsb));
            check(hold === 1'b1 && buf_on === 1'b0, "hold and buf_on do not change with dac_en");
            check(near(load_time - trk_rise, 2.5 * PERIOD), "mid-scale load is not at fall 2");
        end
    end

    // hold follows dac_en, except that a rail code keeps it high until rise 0
    always @(dac_en) begin
        #0.001;
        if (monitoring)
            check(hold === (dac_en | guarded | stopping),
                  $sformatf("hold %b with dac_en %b after data %0d, sleep %s", hold, dac_en, data,
                            stopping ? "seen" : "not seen"));
    end

    always @(posedge buf_on) begin
        #0.001;
        if (monitoring)
            check(trk === 1'b1 && near(trk_change, $realtime - 0.001), "buf_on rose away from rise 0");
    end

    always @(negedge buf_on) begin
        if (monitoring)
            check(near($realtime - trk_rise, 2.5 * PERIOD),
                  $sformatf("buf_on high for %0.3f ns", $realtime - trk_rise));
    end

    // Check each comparator fire
    always @(posedge cmp_clk) begin
        if (monitoring) begin
            fire_rise = $realtime;
            fires++;
            if (fires == 1)
                check($realtime - load_time >= SETTLE_MIN,
                      $sformatf("first fire only %0.3f ns after the mid-scale load", $realtime - load_time));
            check($realtime - dac_move >= SETTLE_MIN,
                  $sformatf("fire %0d only %0.3f ns after the DAC moved", fires, $realtime - dac_move));
            check(near($realtime - trk_rise, (fires + 2) * PERIOD),
                  $sformatf("fire %0d is not at rise %0d", fires, fires + 2));
            check(hold === 1'b1 && dac_en === 1'b1 && trk === 1'b0, "fire outside the hold window");
        end
    end

    always @(negedge cmp_clk) begin
        if (monitoring)
            check(near($realtime - fire_rise, HALF),
                  $sformatf("cmp_clk high for %0.3f ns", $realtime - fire_rise));
    end

    // Check the residue routing order
    always @(cr_on) begin
        if (monitoring && cr_on)
            cr_rise = $realtime;
        else if (monitoring) begin
            cr_fall = $realtime;
            check(near(cr_fall - cr_rise, 11.0 * PERIOD),
                  $sformatf("cr_on high for %0.3f ns", cr_fall - cr_rise));
        end
    end

    always @(hold) begin
        if (monitoring && hold)
            hold_rise = $realtime;
        else if (monitoring) begin
            hold_fall = $realtime;
            #0.001;
            if (reset_hold || slept) begin
                check(trk === 1'b1 && near(trk_change, hold_fall) && buf_on === 1'b1 && cr_on === 1'b1,
                      $sformatf("%s: hold did not fall at rise 0 with buf_on rising", reset_hold ? "reset" : "wake"));
                reset_hold = 1'b0;
                slept = 1'b0;
            end else if (guarded) begin
                check(cr_fall < hold_fall && cr_fall > hold_rise, "hold fell before cr_on");
                check(near(hold_fall - hold_rise, 9.5 * PERIOD),
                      $sformatf("guard: hold high for %0.3f ns", hold_fall - hold_rise));
                check(trk === 1'b1 && near(trk_change, hold_fall) && buf_on === 1'b1 && cr_on === 1'b1,
                      "guard: hold did not fall at rise 0 with buf_on rising");
            end else begin
                check(cr_fall < hold_fall && cr_fall > hold_rise, "hold fell before cr_on");
                check(cr_on === 1'b0, "hold fell while cr_on was high");
                check(near(hold_fall - hold_rise, 9.0 * PERIOD),
                      $sformatf("hold high for %0.3f ns", hold_fall - hold_rise));
            end
        end
    end

    // Check the ph toggle, guarded exactly after a rail code
    always @(ph) begin
        if (monitoring) begin
            ph_toggles++;
            #0.001;
            if (guarded || stopping) begin
                guard_frames += guarded;
                check(hold === 1'b1 && buf_on === 1'b0 && hold_rise < cr_fall,
                      $sformatf("%s: hold was not high across the ph toggle after data %0d",
                                guarded ? "guard" : "sleep", data));
            end else
                check(hold === 1'b0 && hold_fall <= $realtime && hold_fall > hold_rise,
                      $sformatf("ph toggled with hold %b after data %0d", hold, data));
            check(cr_on === 1'b0 && cr_fall < $realtime, "ph toggled while cr_on was high");
        end
    end

    // Check the output word handshake
    always @(valid) begin
        if (monitoring && valid) begin
            valid_rise = $realtime;
            frame_done = 1'b1;
            words_in_frame++;
            #0.001;
            check(near(valid_rise - trk_rise, 11.0 * PERIOD), "valid is not at rise 11");
            check(fires == 8, $sformatf("%0d comparator fires in the frame", fires));
            check(data === 8'(16 * units_on(msb) + lsb),
                  $sformatf("data %0d differs from the DAC code %0d", data, 16 * units_on(msb) + lsb));
        end else if (monitoring) begin
            #0.001;
            check(near($realtime - 0.001 - valid_rise, PERIOD), "valid is not one cycle long");
            check(trk === 1'b1 || (pd === 1'b1 && trk === 1'b0), "valid did not fall at rise 0 or at sleep entry");
        end
    end

    real data_changed;

    always @(data) begin
        data_changed = $realtime;
        #0.001;
        if (monitoring)
            check(valid === 1'b1 && near(data_changed, valid_rise), "data moved away from rise 11");
    end

    // Follow pd as the controller must: sleep is sampled at rise 11, pd rises at
    // the next rising edge in place of rise 0, and in sleep it falls at the first
    // rising edge that finds sleep low. The bench moves sleep away from clock edges.
    bit sampled_sleep;

    always @(posedge clk) begin
        sampled_sleep = sleep;
        clock_rise = $realtime;
        #0.001;
        if (!monitoring) begin
            asleep = 1'b1;
            stopping = 1'b0;
        end else if (asleep) begin
            sleep_cycles++;
            if (!sampled_sleep) begin
                asleep = 1'b0;
                wake_edge = clock_rise;
                wakes++;
            end
        end else if (stopping) begin
            asleep = 1'b1;
            stopping = 1'b0;
            sleep_edge = clock_rise;
            sleeps++;
            entered_sleep();
        end
        if (monitoring && valid === 1'b1 && near(valid_rise, clock_rise))
            stopping = sampled_sleep;
        if (monitoring)
            check(pd === asleep, $sformatf("pd %b where %b was due (sleep %b at this edge)", pd, asleep, sampled_sleep));
    end

    // Check the outputs at sleep entry, and make the next frame a guard frame
    task automatic entered_sleep();
        check(frame_done && words_in_frame == 1 && near(clock_rise - valid_rise, PERIOD),
              "the frame before sleep did not end with its word");
        check({trk, trk_top, cr_on, buf_on, dac_en, cmp_clk, valid} === '0 && hold === 1'b1,
              $sformatf("sleep entry: trk %b trk_top %b cr_on %b buf_on %b dac_en %b cmp_clk %b valid %b hold %b",
                        trk, trk_top, cr_on, buf_on, dac_en, cmp_clk, valid, hold));
        after_guard = 1'b1;
        slept = 1'b1;
        quiet = 1'b1;
        quiet_from = clock_rise;
    endtask

    // pd moves only on rising edges
    always @(pd) begin
        if (monitoring)
            check(clk === 1'b1 && near($realtime, clock_rise), "pd moved away from a rising edge");
    end

    // No control moves from sleep entry or reset to frame 0, but for frame 0's own start
    real quiet_change;

    always @(trk or trk_top or cr_on or ph or buf_on or hold or dac_en or cmp_clk or msb or lsb
             or data or valid) begin
        quiet_change = $realtime;
        if (monitoring && quiet && quiet_change > quiet_from + TOLERANCE
            && !(wake_edge > quiet_from && cycles_apart(wake_edge, quiet_change, wake_cycles)))
            check(1'b0, $sformatf("a control moved in sleep or wake (trk %b cr_on %b ph %b buf_on %b hold %b dac_en %b msb %h lsb %h data %0d valid %b)",
                                  trk, cr_on, ph, buf_on, hold, dac_en, msb, lsb, data, valid));
    end

    // The gated clocks must stand still in sleep
    task automatic gated_edge(input string registers);
        if (monitoring)
            check(pd === 1'b0, {"the ", registers, " clocked with pd high"});
    endtask

    always @(posedge dut.clk_word) begin
        word_pulses++;
        gated_edge("word register was");
    end

    always @(posedge dut.clk_code) begin
        code_pulses++;
        gated_edge("code registers were");
    end

    always @(posedge dut.clk_units) gated_edge("unit registers were");
    always @(posedge dut.clk_run) gated_edge("controller was");
    always @(posedge dut.clk_control) gated_edge("control registers were");
    always @(posedge dut.clk_switch) gated_edge("switch registers were");

    // A guard frame, and frame 0 after sleep or reset, drives no residue
    always @(posedge buf_on) begin
        #0.001;
        if (monitoring && after_guard)
            check(model.buffer_drive == 0.0,
                  $sformatf("guard frame drives a residue of %0.6f V", model.buffer_drive));
    end

    // The model sees no fire, bias-up or track with pd high
    always @(model.errors)
        check(model.errors == 0, $sformatf("the model saw %0d actions with pd high", model.errors));

    always @(negedge rst_n) begin
        reset_hold = 1'b1;
        after_guard = 1'b1;
        guarded = 1'b0;
        quiet = 1'b1;
        frame_done = 1'b0;
    end

    always @(posedge rst_n)
        quiet_from = $realtime;

    // Convert one frame and check its code against the window of the sampled input
    int code;

    task automatic convert(output int word);
        real low, high;
        @(posedge valid);
        #0.002;
        word = data;

        // A guard frame feeds back no residue, so its code is the input rounded down
        low = sampled_level + 127.5 - 1.0 - EDGE;
        high = after_guard ? sampled_level + 127.5 + EDGE : sampled_level + 127.5 + gain + EDGE;
        low = (low < 0.0) ? 0.0 : (low > CODES - 1.0) ? CODES - 1.0 : low;
        high = (high < 0.0) ? 0.0 : (high > CODES - 1.0) ? CODES - 1.0 : high;
        check(word >= low && word <= high,
              $sformatf("input %0.3f LSB gave code %0d outside %0.3f .. %0.3f%s", sampled_level, word,
                        low, high, after_guard ? " after a rail code" : ""));

        after_guard = (word == 0) || (word == CODES - 1);
        guarded = after_guard;
    endtask

    // Hold a DC input and check the mean of the kept codes
    task automatic hold_input(input real input_level);
        int  word;
        real sum = 0.0;
        real mean;
        level = input_level;
        @(posedge trk);
        for (int i = 0; i < DISCARD + KEPT; i++) begin
            convert(word);
            if (i >= DISCARD)
                sum += word;
        end
        mean = sum / KEPT;
        check(mean - (input_level + 127.5) <= mean_high && (input_level + 127.5) - mean <= mean_low,
              $sformatf("input %0.3f LSB: mean code %0.3f", input_level, mean));
        $display("logic_tb: dc %8.3f LSB  mean code %8.3f  expected %8.3f", input_level, mean, input_level + 127.5);
    endtask

    // Step to a level, convert one frame, and return its code
    task automatic step_to(input real input_level, output int word);
        level = input_level;
        @(posedge trk);
        convert(word);
    endtask

    // Convert the frame that has just started while sleep rises after a delay
    task automatic convert_raising_sleep(input real delay, output int word);
        fork
            begin
                #(delay);
                sleep = 1'b1;
            end
            convert(word);
        join
    endtask

    // Lower sleep a quarter period after a rising edge
    task automatic wake_after(input int cycles);
        repeat (cycles) @(posedge clk);
        #(PERIOD / 4.0);
        sleep = 1'b0;
    endtask

    // Frame 0 after a sleep or a reset feeds back no residue, so its code is the input rounded down
    task automatic check_guard_frame(input real input_level, input string what);
        int word;
        step_to(input_level, word);
        check(word == $rtoi($floor(input_level + 127.5)),
              $sformatf("%s: frame 0 at %0.1f LSB gave code %0d", what, input_level, word));
    endtask

    // Raise sleep a quarter period after rise k of a frame and hold it into sleep
    task automatic sleep_in_cycle(input int k, input real input_level);
        int word;
        level = input_level;
        @(posedge trk);
        convert_raising_sleep(k * PERIOD + PERIOD / 4.0, word);

        // Raised after rise 11, sleep is first seen at rise 11 of the next frame
        if (k == LAST_CYCLE)
            convert(word);
        @(posedge clk);
        #0.002;
        check(pd === 1'b1, $sformatf("sleep raised in cycle %0d: pd did not rise after the frame", k));
        wake_after(2 + k);
        check_guard_frame(input_level, $sformatf("sleep raised in cycle %0d", k));
    endtask

    // DC inputs in LSB about mid-scale, kept more than one LSB inside the rails
    localparam int INPUTS = 12;
    real inputs [INPUTS] = '{
        0.0, 0.3, -0.7, 0.5, 37.3, -61.8, 5.5, 16.4, -42.3, 100.01, -99.99, 120.6
    };

    int  word;
    real sleep_began;
    int  seen [CODES];
    int  missing;
    real sign;

    initial begin
        $display("logic_tb: reset");
        #0.001;
        rst_n = 1'b0;
        #(3.25 * PERIOD);
        rst_n = 1'b1;

        $display("logic_tb: DC inputs, %0d discarded and %0d kept frames each", DISCARD, KEPT);
        foreach (inputs[i])
            hold_input(inputs[i]);

        // A rail code must reset the incoming residue capacitor, so the next code
        // is the input rounded down, away from the many-LSB residue of the rail frame
        $display("logic_tb: overload guard");
        for (int side = 0; side < 2; side++) begin
            sign = side ? -1.0 : 1.0;
            step_to(sign * 140.0, word);
            check(word == (side ? 0 : CODES - 1), $sformatf("overload gave code %0d", word));
            step_to(sign * 140.0, word);
            step_to(sign * 20.3, word);
            check(word == $rtoi($floor(sign * 20.3 + 127.5)),
                  $sformatf("guard frame at %0.1f LSB gave code %0d", sign * 20.3, word));
            step_to(sign * 20.3, word);
            step_to(sign * 126.9, word);
            step_to(sign * 126.9, word);
            step_to(0.0, word);
        end

        $display("logic_tb: ramp from %0.1f to %0.1f LSB in steps of %0.2f LSB", RAMP_FROM, RAMP_TO, RAMP_STEP);
        for (int i = 0; RAMP_FROM + i * RAMP_STEP <= RAMP_TO + EDGE; i++) begin
            step_to(RAMP_FROM + i * RAMP_STEP, word);
            seen[word]++;
        end
        missing = 0;
        for (int c = 0; c < CODES; c++)
            missing += (seen[c] == 0);
        check(missing == 0, $sformatf("%0d codes never appeared in the ramp", missing));
        $display("logic_tb: ramp gave %0d of %0d codes", CODES - missing, CODES);

        $display("logic_tb: sleep raised in each cycle of a frame");
        for (int k = 0; k <= LAST_CYCLE; k++)
            sleep_in_cycle(k, -60.2 + 10.9 * k);

        // A pulse away from rise 11 is not seen, and one over rise 11 stops the
        // controller for one cycle. A pulse in the wake count is not seen either.
        $display("logic_tb: one-cycle sleep pulses");
        level = 33.7;
        @(posedge trk);
        fork
            begin
                #(4.25 * PERIOD);
                sleep = 1'b1;
                #(PERIOD);
                sleep = 1'b0;
            end
            convert(word);
        join
        @(posedge clk);
        #0.002;
        check(trk === 1'b1 && pd === 1'b0, "a sleep pulse over rise 5 stopped the controller");
        fork
            begin
                #(10.25 * PERIOD);
                sleep = 1'b1;
                #(PERIOD);
                sleep = 1'b0;
            end
            convert(word);
        join
        @(posedge pd);
        sleep_began = $realtime;
        @(negedge pd);
        check(near($realtime - sleep_began, PERIOD),
              $sformatf("a one-cycle pulse kept pd high for %0.3f ns", $realtime - sleep_began));
        #(3.25 * PERIOD);
        sleep = 1'b1;
        #(PERIOD);
        sleep = 1'b0;
        check_guard_frame(33.7, "one-cycle pulse");
        step_to(-12.6, word);

        $display("logic_tb: sleep high at the release of reset");
        @(posedge trk);
        #(5.3 * PERIOD);
        sleep = 1'b1;
        rst_n = 1'b0;
        #(2.0 * PERIOD);
        @(posedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        repeat (30) @(posedge clk);
        #0.002;
        check(pd === 1'b1 && hold === 1'b1 && trk === 1'b0, "the controller woke from reset with sleep high");
        wake_after(0);
        check_guard_frame(-88.4, "reset released with sleep high");
        step_to(-88.4, word);

        $display("logic_tb: overloaded frame after a wake");
        level = 10.0;
        @(posedge trk);
        convert_raising_sleep(8.25 * PERIOD, word);
        @(posedge pd);
        wake_after(5);
        step_to(140.0, word);
        check(word == CODES - 1, $sformatf("overload after a wake gave code %0d", word));
        step_to(20.3, word);
        check(word == $rtoi($floor(20.3 + 127.5)), $sformatf("guard frame after the overload gave code %0d", word));
        step_to(20.3, word);

        $display("logic_tb: %0d cycles asleep with the clock running", LONG_SLEEP);
        level = -5.5;
        @(posedge trk);
        convert_raising_sleep(2.25 * PERIOD, word);
        @(posedge pd);
        wake_after(LONG_SLEEP);
        check_guard_frame(71.1, "long sleep");
        hold_input(71.1);

        $display("logic_tb: %0d sleeps, %0d wakes, %0d cycles asleep", sleeps, wakes, sleep_cycles);
        check(sleeps == SLEEPS, $sformatf("%0d sleeps, %0d expected", sleeps, SLEEPS));
        check(wakes == SLEEPS + 2, $sformatf("%0d wakes, %0d expected", wakes, SLEEPS + 2));

        $display("logic_tb: %0d frames, %0d guard frames", frames, guard_frames);
        check(guard_frames > 0, "no guard frame");
        $display("logic_tb: %0d checks, %0d failed", checks, failures);
        $display("logic_tb: finished");
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(4000.0 * 12.0 * PERIOD);
        $display("logic_tb: stopped after 4000 frames without finishing");
        $finish;
    end

endmodule
