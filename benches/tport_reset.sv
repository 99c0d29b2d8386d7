// -----------------------------------------------------------------------------
// tport_reset.sv  test-port register outputs after an unknown power-up
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tport_reset;

    localparam int TRIALS = 256;
    localparam int SEED   = 6007;
    localparam int STEPS  = 20;

    logic       TCK;
    logic       TDI;
    logic       TLAT;
    logic       RSTN_L;
    logic [7:0] C;

    bowref_tport dut (.*);

    integer seed = SEED;
    int checks  = 0;
    int unknown = 0;
    int nonzero = 0;
    int shown   = 0;

    logic [7:0] power_shift;
    logic [7:0] power_c;

    function automatic logic level();
        case ($unsigned($random(seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic [7:0] state();
        logic [7:0] word;
        for (int i = 0; i < 8; i++) word[i] = level();
        return word;
    endfunction

    task automatic check(input string what);
        int earlier = unknown + nonzero;
        checks++;
        for (int i = 0; i < 8; i++)
            if (C[i] === 1'bx || C[i] === 1'bz) unknown++;
            else if (C[i] !== 1'b0) nonzero++;
        if (unknown + nonzero > earlier && shown < 10) begin
            shown++;
            $display("reset fault at %0t ns, %s: C %b", $time, what, C);
        end
    endtask

    // supplies come up with the inputs and both registers at random levels or X;
    // the first trial is the simulator's own power-up, all X
    task automatic trial(input bit first, input bit toggle);
        if (!first) begin
            RSTN_L = 1'bx;
            TCK    = level();
            TDI    = level();
            TLAT   = level();
            power_shift = state();
            power_c     = state();
            force dut.shift = power_shift;
            force dut.C     = power_c;
            #1;
            release dut.shift;
            release dut.C;
        end

        #5 RSTN_L = 1'b0;
        repeat (STEPS) begin
            #10;
            if (toggle) begin
                TCK  = level();
                TDI  = level();
                TLAT = level();
            end
            #5 check("in reset");
        end

        TCK  = 1'b0;
        TDI  = 1'b0;
        TLAT = 1'b0;
        #20 check("in reset, inputs low");
        RSTN_L = 1'b1;
        #20 check("after reset");
        TLAT = 1'b1;
        #20 check("TLAT with no shift");
        TLAT = 1'b0;
        #20 check("after TLAT fall");
    endtask

    initial begin
        trial(1'b1, 1'b0);
        for (int n = 1; n < TRIALS; n++)
            trial(1'b0, n % 2);

        $display("tport_reset checks %0d unknown %0d nonzero %0d", checks, unknown, nonzero);
        $finish;
    end

endmodule
