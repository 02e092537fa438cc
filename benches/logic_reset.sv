// ============================================================================
// logic_reset.sv  Reset state of the match-trim search in Icarus
// ============================================================================

`timescale 1ns / 1ps

module logic_reset;

    localparam int RUNS   = 200;
    localparam int CYCLES = 3000;

    logic       clk, bgood, auto_in, pgood, clamping;
    logic [2:0] match_pin;
    wire  [2:0] match;
    wire        bleed, done;

    int seed = 17;
    int unknowns = 0;
    int wrong = 0;
    int run, cycle, length, searched;

    match_search dut (
        .CLK       (clk),
        .BGOOD     (bgood),
        .AUTO      (auto_in),
        .PGOOD     (pgood),
        .CLAMPING  (clamping),
        .MATCH_PIN (match_pin),
        .MATCH     (match),
        .BLEED     (bleed),
        .DONE      (done)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string when);
        logic [4:0] outputs;
        outputs = {match, bleed, done};
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                $display("logic_reset: %s: output bit %0d is %b", when, bit_index,
                         outputs[bit_index]);
            end
        end
        if (match !== match_pin || bleed !== 1'b0 || done !== 1'b0) begin
            wrong++;
            $display("logic_reset: %s: MATCH %b (pin %b), BLEED %b, DONE %b",
                     when, match, match_pin, bleed, done);
        end
    endtask

    task automatic scramble;
        auto_in  = 1'bx;
        pgood    = 1'bx;
        clamping = 1'bx;
    endtask

    // ------------------------------------------------------------------------
    // Power-up with every input unknown and no clock
    // ------------------------------------------------------------------------

    initial begin
        clk       = 1'bx;
        bgood     = 1'bx;
        match_pin = 3'($urandom(seed));
        scramble();
        #10 bgood = 1'b0;
        #10 check("power-up");
        #1000 check("power-up, later");

    // ------------------------------------------------------------------------
    // Reset from a running search, clock stopped
    // ------------------------------------------------------------------------

        for (run = 0; run < RUNS; run++) begin
            match_pin = 3'($urandom);
            auto_in   = 1'b1;
            pgood     = 1'b1;
            clamping  = 1'b1;
            clk       = 1'b0;
            #250 bgood = 1'b1;
            length   = $urandom % CYCLES;
            searched = 0;
            for (cycle = 0; cycle < length; cycle++) begin
                #250 clk = 1'b1;
                #250 clk = 1'b0;
                if ($urandom % 5 == 0)
                    clamping = $urandom % 2;
                if ($urandom % 200 == 0)
                    pgood = !pgood;
                if ($urandom % 500 == 0)
                    auto_in = !auto_in;
                if (bleed === 1'b1)
                    searched = 1;
            end

            // stop the clock at either level or unknown
            case ($urandom % 3)
                0: clk = 1'b0;
                1: #250 clk = 1'b1;
                default: clk = 1'bx;
            endcase
            scramble();
            #100 bgood = 1'b0;
            #1 check($sformatf("run %0d after %0d cycles (bleed seen %0d)", run, length, searched));
            match_pin = 3'($urandom);
            #100 check($sformatf("run %0d, pin changed", run));
        end

        $display("reset_wrong = %0d", wrong);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
