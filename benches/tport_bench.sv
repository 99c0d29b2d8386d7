// -----------------------------------------------------------------------------
// tport_bench.sv  test-port register against its protocol model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tport_bench;

    localparam int OPS        = 4000;
    localparam int SEED       = 5381;
    localparam int T_SETUP    = 25;
    localparam int T_HIGH     = 50;
    localparam int T_LOW      = 25;
    localparam int T_LAT_WAIT = 200;
    localparam int T_LAT_HIGH = 100;
    localparam int T_RESET    = 100;
    localparam int T_CHECK    = 10;

    logic       TCK;
    logic       TDI;
    logic       TLAT;
    logic       RSTN_L;
    logic [7:0] C;

    bowref_tport dut (.*);

    // ---- reference model ------------------------------------------------------

    bit         sent[$];
    logic [7:0] held;
    bit         in_reset;
    time        change_at;

    function automatic logic [7:0] last_eight();
        logic [7:0] word = 8'h00;
        for (int i = 0; i < 8 && i < sent.size(); i++)
            word[i] = sent[sent.size() - 1 - i];
        return word;
    endfunction

    function automatic void model_reset();
        in_reset  = 1'b1;
        sent.delete();
        held      = 8'h00;
        change_at = $time;
    endfunction

    function automatic void model_release();
        in_reset = 1'b0;
    endfunction

    function automatic void model_clock(input bit b);
        if (in_reset) return;
        sent.push_back(b);
        if (sent.size() > 8) void'(sent.pop_front());
    endfunction

    function automatic void model_latch();
        if (in_reset) return;
        held      = last_eight();
        change_at = $time;
    endfunction

    // ---- checks ---------------------------------------------------------------

    int checks     = 0;
    int mismatches = 0;

    function automatic void miss(input string what);
        mismatches++;
        if (mismatches <= 10)
            $display("mismatch at %0t ns, %s: C %b, model %b", $time, what, C, held);
    endfunction

    task automatic check(input string what);
        checks++;
        if (C !== held) miss(what);
    endtask

    // C may move only in the time step of a TLAT rise or a reset
    always @(C) begin
        checks++;
        if ($time != change_at) miss("C moved with no TLAT rise or reset");
    end

    // ---- tester ---------------------------------------------------------------

    task automatic clock_bit(input bit b, input int setup = T_SETUP);
        TDI = b;
        #(setup) TCK = 1'b1;
        model_clock(b);
        #(T_CHECK) check("after TCK rise");
        #(T_HIGH - T_CHECK) TCK = 1'b0;
        #(T_LOW);
    endtask

    task automatic shift_word(input logic [7:0] word, input int bits = 8);
        for (int i = bits - 1; i >= 0; i--)
            clock_bit(word[i]);
    endtask

    task automatic latch(input int wait_ns = T_LAT_WAIT);
        #(wait_ns) TLAT = 1'b1;
        model_latch();
        #(T_CHECK) check("after TLAT rise");
        #(T_LAT_HIGH - T_CHECK) TLAT = 1'b0;
        #(T_CHECK) check("after TLAT fall");
    endtask

    task automatic reset_pulse();
        RSTN_L = 1'b0;
        model_reset();
        #(T_CHECK) check("in reset");
        #(T_RESET - T_CHECK) RSTN_L = 1'b1;
        model_release();
        #(T_CHECK) check("after reset");
    endtask

    // reset while TLAT is high, released before TLAT falls
    task automatic reset_in_latch();
        #(T_LAT_WAIT) TLAT = 1'b1;
        model_latch();
        #(T_CHECK) check("after TLAT rise");
        reset_pulse();
        TLAT = 1'b0;
        #(T_CHECK) check("after TLAT fall");
    endtask

    // TLAT rises while reset is held
    task automatic latch_in_reset();
        RSTN_L = 1'b0;
        model_reset();
        #(T_CHECK) check("in reset");
        TLAT = 1'b1;
        model_latch();
        #(T_CHECK) check("TLAT rise in reset");
        RSTN_L = 1'b1;
        model_release();
        #(T_CHECK) check("after reset");
        TLAT = 1'b0;
        #(T_CHECK) check("after TLAT fall");
    endtask

    task automatic expect_c(input logic [7:0] word, input string what);
        checks++;
        if (C !== word) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch at %0t ns, %s: C %b, expected %b", $time, what, C, word);
        end
    endtask

    // ---- directed cases -------------------------------------------------------

    task automatic directed();
        latch();
        expect_c(8'h00, "latch with no shift after reset");

        shift_word(8'hA5);
        latch();
        expect_c(8'hA5, "MSB first, A5");
        shift_word(8'h3C);
        latch();
        expect_c(8'h3C, "MSB first, 3C");
        for (int i = 0; i < 8; i++) begin
            shift_word(8'h01 << i);
            latch();
            expect_c(8'h01 << i, "walking one");
        end

        shift_word(8'hC3);
        expect_c(8'h80, "shifting moves no C");
        latch();
        #(T_LAT_WAIT) TLAT = 1'b1;
        model_latch();
        #(T_CHECK) check("TLAT rise");
        shift_word(8'h5A);
        expect_c(8'hC3, "TLAT held high");
        TLAT = 1'b0;
        #(T_CHECK) expect_c(8'hC3, "TLAT fall loads nothing");
        latch();
        expect_c(8'h5A, "next TLAT rise");

        shift_word(8'hFF);
        shift_word(8'h96, 5);
        latch();
        expect_c(8'hF6, "13 bits keep the last 8");
        shift_word(8'h0F);
        shift_word(8'hE7);
        shift_word(8'h81, 4);
        latch();
        expect_c(8'h71, "20 bits keep the last 8");

        shift_word(8'hFF, 4);
        reset_pulse();
        expect_c(8'h00, "reset mid-shift clears C");
        shift_word(8'h05, 3);
        latch();
        expect_c(8'h05, "3 bits after reset, zeros before");
        latch();
        expect_c(8'h05, "second TLAT with no shift");

        shift_word(8'hBD);
        reset_in_latch();
        expect_c(8'h00, "reset mid-latch clears C");
        latch();
        expect_c(8'h00, "reset mid-latch clears the shift register");

        shift_word(8'h7E);
        latch_in_reset();
        expect_c(8'h00, "TLAT rise in reset loads nothing");
        latch();
        expect_c(8'h00, "TLAT with no shift after reset");
    endtask

    // ---- random sequence ------------------------------------------------------

    integer seed = SEED;

    function automatic int draw(input int n);
        return $unsigned($random(seed)) % n;
    endfunction

    task automatic random_ops();
        int pick;
        int bits;
        for (int n = 0; n < OPS; n++) begin
            pick = draw(100);
            if (pick < 45) begin
                bits = draw(21);
                for (int i = 0; i < bits; i++) begin
                    if (draw(100) < 2) reset_pulse();
                    clock_bit(draw(2), 5 + draw(40));
                end
            end
            else if (pick < 85) latch(100 + draw(400));
            else if (pick < 91) reset_pulse();
            else if (pick < 95) reset_in_latch();
            else if (pick < 97) latch_in_reset();
            else #(draw(500));
        end
    endtask

    initial begin
        TCK    = 1'b0;
        TDI    = 1'b0;
        TLAT   = 1'b0;
        RSTN_L = 1'bx;
        change_at = 0;
        #1 RSTN_L = 1'b0;
        model_reset();
        #(T_RESET) RSTN_L = 1'b1;
        model_release();
        #(T_CHECK) check("after power-up reset");

        directed();
        random_ops();
        check("end");

        $display("tport_bench checks %0d mismatches %0d", checks, mismatches);
        $finish;
    end

endmodule
