// =============================================================================
// mult_tb.v  Operand pairs through the Booth multiplier
// =============================================================================

`timescale 1ns / 1ps

// WAIT_NS comes from block/mult/check.tcl, which takes it from the typical
// Liberty. With +pairs=FILE the bench runs the hex pairs of FILE, one a line,
// and otherwise every pair.
module mult_tb;
    reg  [7:0]  MR;
    reg  [7:0]  MD;
    wire [15:0] P;

    integer      mr;
    integer      md;
    integer      file;
    reg [1023:0] path;

    mult dut (.MR(MR), .MD(MD), .P(P));

    task apply;
        input [7:0] multiplier;
        input [7:0] multiplicand;
        begin
            MR = multiplier;
            MD = multiplicand;
            #(`WAIT_NS);
            $display("%b %b %b", MR, MD, P);
        end
    endtask

    initial begin
        if ($value$plusargs("pairs=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("mult_tb: cannot open %0s", path);
                $finish;
            end
            while ($fscanf(file, "%h %h\n", mr, md) == 2)
                apply(mr, md);
            $fclose(file);
        end else begin
            for (mr = 0; mr < 256; mr = mr + 1)
                for (md = 0; md < 256; md = md + 1)
                    apply(mr, md);
        end
        $finish;
    end
endmodule
