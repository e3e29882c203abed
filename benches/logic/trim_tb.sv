// Trim register testbench

`timescale 1ns / 1ps

module trim_tb;

    localparam int FRAME_BITS = 20;
    localparam int WORD_BITS = 5;
    localparam int WORDS = 4;
    localparam logic [4:0] MID_CODE = 5'b10000;
    localparam realtime HALF_PERIOD = 50ns;
    localparam int SHOWN_FAILURES = 20;

    logic RESET_N = 1'b1;
    logic SCLK = 1'b0;
    logic SDATA = 1'b0;
    logic SLOAD = 1'b0;
    logic [4:0] TRIM_I_EARLY, TRIM_I_LATE, TRIM_Q_EARLY, TRIM_Q_LATE;
    logic RST;

    cherm_trim dut (.*);

    // model the frame
    // The model keeps the bits taken since reset or the last twenty of them, oldest first, and
    // maps frame position k to word k / 5, bit 4 - k % 5. Fewer than twenty bits load as zeros
    // in the leading positions, because reset clears the shift register.
    bit history[$];
    logic [4:0] model_word[WORDS];
    logic model_rst;
    bit in_reset;

    int checks;
    int failures;
    int seed = 20240611;
    string section;
    realtime load_time = -1.0;
    realtime reset_time = -1.0;
    bit watching;
    logic [4:0] words[WORDS];

    function automatic void model_reset();
        history.delete();
        for (int word = 0; word < WORDS; word++)
            model_word[word] = MID_CODE;
        model_rst = 1'b1;
    endfunction

    function automatic void model_load();
        int first;
        int index;
        first = history.size() - FRAME_BITS;
        for (int position = 0; position < FRAME_BITS; position++) begin
            index = first + position;
            model_word[position / WORD_BITS][WORD_BITS - 1 - position % WORD_BITS] = (index >= 0) ? history[index] : 1'b0;
        end
        model_rst = 1'b0;
    endfunction

    function automatic void model_edge(bit data, bit load);
        if (in_reset)
            return;
        if (load) begin
            model_load();
        end else begin
            history.push_back(data);
            if (history.size() > FRAME_BITS)
                history.delete(0);
        end
    endfunction

    function automatic logic [4:0] reversed(logic [4:0] value);
        for (int bit_index = 0; bit_index < WORD_BITS; bit_index++)
            reversed[bit_index] = value[WORD_BITS - 1 - bit_index];
    endfunction

    function automatic logic [4:0] output_word(int word);
        case (word)
            0: return TRIM_I_EARLY;
            1: return TRIM_I_LATE;
            2: return TRIM_Q_EARLY;
            default: return TRIM_Q_LATE;
        endcase
    endfunction

    function automatic string word_name(int word);
        case (word)
            0: return "TRIM_I_EARLY";
            1: return "TRIM_I_LATE";
            2: return "TRIM_Q_EARLY";
            default: return "TRIM_Q_LATE";
        endcase
    endfunction

    function automatic void fail(string message);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("trim_tb: FAIL at %0t ns in %s: %s", $realtime, section, message);
        if (failures == SHOWN_FAILURES)
            $display("trim_tb: further failures are counted but not shown");
    endfunction

    // compare outputs and RST with the model
    function automatic void check(string step);
        bit wrong;
        string seen;
        string wanted;
        checks++;
        wrong = 0;
        for (int word = 0; word < WORDS; word++)
            if (output_word(word) !== model_word[word])
                wrong = 1;
        if (RST !== model_rst)
            wrong = 1;
        if (wrong) begin
            seen = $sformatf("%b %b %b %b RST %b", TRIM_I_EARLY, TRIM_I_LATE, TRIM_Q_EARLY, TRIM_Q_LATE, RST);
            wanted = $sformatf("%b %b %b %b RST %b", model_word[0], model_word[1], model_word[2], model_word[3], model_rst);
            fail($sformatf("%s: outputs %s, model %s", step, seen, wanted));
        end
    endfunction

    // compare one word with its intended value
    function automatic void expect_word(int word, logic [4:0] value, string step);
        checks++;
        if (output_word(word) !== value)
            fail($sformatf("%s: %s is %b, expected %b", step, word_name(word), output_word(word), value));
    endfunction

    // flag stray output changes
    always @(TRIM_I_EARLY or TRIM_I_LATE or TRIM_Q_EARLY or TRIM_Q_LATE or RST)
        if (watching && $realtime != load_time && $realtime != reset_time)
            fail("outputs changed without a load edge or a reset");

    // drive one SCLK cycle, check after the edge
    task automatic clock(bit data, bit load, string step = "edge");
        SDATA = data;
        SLOAD = load;
        #(HALF_PERIOD);
        if (load)
            load_time = $realtime;
        SCLK = 1'b1;
        model_edge(data, load);
        #1ns;
        check(step);
        #(HALF_PERIOD - 1ns);
        SCLK = 1'b0;
    endtask

    task automatic strobe();
        clock($random(seed), 1'b1, "strobe");
    endtask

    task automatic shift_bits(logic [19:0] frame, int count);
        for (int position = 0; position < count; position++)
            clock(frame[FRAME_BITS - 1 - position], 1'b0);
    endtask

    // send each word MSB or LSB first
    task automatic send_words(bit lsb_first);
        for (int word = 0; word < WORDS; word++)
            for (int step = 0; step < WORD_BITS; step++)
                clock(words[word][lsb_first ? step : WORD_BITS - 1 - step], 1'b0);
    endtask

    task automatic set_reset();
        RESET_N = 1'b0;
        reset_time = $realtime;
        in_reset = 1'b1;
        model_reset();
        #1ns;
        check("reset asserted");
    endtask

    task automatic release_reset();
        RESET_N = 1'b1;
        in_reset = 1'b0;
        #1ns;
        check("reset released");
    endtask

    function automatic logic [19:0] random_frame();
        return $random(seed);
    endfunction

    // clock in reset, release, load a short frame
    task automatic reset_and_recover();
        for (int edge_count = 0; edge_count < 3; edge_count++)
            clock($random(seed), $random(seed), "edge in reset");
        #20ns;
        release_reset();
        for (int edge_count = 0; edge_count < 3; edge_count++)
            clock($random(seed), 1'b0, "edge before the first load");
        strobe();
        shift_bits(random_frame(), 7);
        strobe();
    endtask

    task automatic progress(int start_failures, int start_checks);
        $display("trim_tb: %s done, %0d checks, %0d failed", section, checks - start_checks, failures - start_failures);
    endtask

    initial begin
        logic [4:0] value;
        logic [19:0] frame;
        logic [19:0] next_frame;
        int start_failures;
        int start_checks;

        // reset at power-on
        section = "power-on reset";
        start_failures = failures;
        start_checks = checks;
        #20ns;
        set_reset();
        watching = 1'b1;
        #100ns;
        release_reset();
        clock(1'b1, 1'b0, "edge before the first load");
        clock(1'b0, 1'b0, "edge before the first load");
        progress(start_failures, start_checks);

        // load every value on every word
        section = "word values";
        start_failures = failures;
        start_checks = checks;
        for (int target = 0; target < WORDS; target++) begin
            for (int code = 0; code < 32; code++) begin
                value = code;
                for (int word = 0; word < WORDS; word++)
                    words[word] = (word == target) ? value : $random(seed);

                send_words(1'b0);
                strobe();
                for (int word = 0; word < WORDS; word++)
                    expect_word(word, words[word], "MSB-first frame");

                send_words(1'b1);
                strobe();
                for (int word = 0; word < WORDS; word++)
                    expect_word(word, reversed(words[word]), "LSB-first frame");
            end
        end
        progress(start_failures, start_checks);

        // strobe after every bit count
        section = "strobe inside a frame";
        start_failures = failures;
        start_checks = checks;
        for (int count = 0; count <= FRAME_BITS; count++) begin
            frame = random_frame();
            for (int position = 0; position < FRAME_BITS; position++) begin
                if (position == count)
                    strobe();
                clock(frame[FRAME_BITS - 1 - position], 1'b0);
            end
            strobe();
            for (int word = 0; word < WORDS; word++)
                expect_word(word, frame[FRAME_BITS - 1 - WORD_BITS * word -: WORD_BITS], "frame around a strobe");
        end
        progress(start_failures, start_checks);

        // send frames back to back
        section = "back-to-back frames";
        start_failures = failures;
        start_checks = checks;
        for (int repeat_count = 0; repeat_count < 40; repeat_count++) begin
            frame = random_frame();
            shift_bits(frame, FRAME_BITS);
            strobe();
            if (repeat_count % 8 == 7)
                strobe();
            for (int word = 0; word < WORDS; word++)
                expect_word(word, frame[FRAME_BITS - 1 - WORD_BITS * word -: WORD_BITS], "back-to-back frame");
        end
        progress(start_failures, start_checks);

        // reset after every bit count, both SCLK phases
        section = "reset inside a frame";
        start_failures = failures;
        start_checks = checks;
        for (int count = 0; count <= FRAME_BITS; count++) begin
            for (int phase = 0; phase < 2; phase++) begin
                shift_bits(random_frame(), FRAME_BITS);
                strobe();
                next_frame = random_frame();
                if (phase == 0) begin
                    shift_bits(next_frame, count);
                    #20ns;
                    set_reset();
                    reset_and_recover();
                end else if (count > 0) begin
                    // take the last bit by hand, to assert reset in its high phase
                    shift_bits(next_frame, count - 1);
                    SDATA = next_frame[FRAME_BITS - count];
                    SLOAD = 1'b0;
                    #(HALF_PERIOD);
                    SCLK = 1'b1;
                    model_edge(SDATA, 1'b0);
                    #1ns;
                    check("edge");
                    #20ns;
                    set_reset();
                    #(HALF_PERIOD - 22ns);
                    SCLK = 1'b0;
                    reset_and_recover();
                end
            end
        end
        progress(start_failures, start_checks);

        // reset around the strobe edge
        section = "reset during the strobe";
        start_failures = failures;
        start_checks = checks;
        for (int variant = 0; variant < 3; variant++) begin
            shift_bits(random_frame(), FRAME_BITS);
            strobe();
            shift_bits(random_frame(), FRAME_BITS);
            SDATA = $random(seed);
            SLOAD = 1'b1;
            case (variant)
                // hold reset over the edge
                0: begin
                    #20ns;
                    set_reset();
                    #(HALF_PERIOD - 21ns);
                    SCLK = 1'b1;
                    model_edge(SDATA, 1'b1);
                    #1ns;
                    check("strobe edge in reset");
                    #(HALF_PERIOD - 1ns);
                    SCLK = 1'b0;
                    reset_and_recover();
                end
                // reset just after the load
                1: begin
                    #(HALF_PERIOD);
                    load_time = $realtime;
                    SCLK = 1'b1;
                    model_edge(SDATA, 1'b1);
                    #1ns;
                    check("strobe");
                    #20ns;
                    set_reset();
                    #(HALF_PERIOD - 22ns);
                    SCLK = 1'b0;
                    reset_and_recover();
                end
                // release with SLOAD high
                // The next edge loads the register that reset cleared, so every word must read 00000.
                default: begin
                    #20ns;
                    set_reset();
                    #10ns;
                    release_reset();
                    #(HALF_PERIOD - 32ns);
                    load_time = $realtime;
                    SCLK = 1'b1;
                    model_edge(SDATA, 1'b1);
                    #1ns;
                    check("strobe after release");
                    #(HALF_PERIOD - 1ns);
                    SCLK = 1'b0;
                    for (int word = 0; word < WORDS; word++)
                        expect_word(word, 5'b00000, "load of the cleared register");
                    shift_bits(random_frame(), FRAME_BITS);
                    strobe();
                end
            endcase
        end
        progress(start_failures, start_checks);

        // print the figure
        if (checks == 0)
            fail("no check ran");
        $display("trim_tb: %0d checks in all", checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

    // stop a hung run without a figure
    initial begin
        #50ms;
        $fatal(1, "trim_tb: time-out");
    end

endmodule
