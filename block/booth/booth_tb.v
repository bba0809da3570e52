// =============================================================================
// booth_tb.v  Operand pairs through the Booth selection
// =============================================================================

`timescale 1ns / 1ps

// WAIT_NS comes from block/booth/check.tcl, which takes it from the typical
// Liberty. With +pairs=FILE the bench runs the hex pairs of FILE, one a line,
// and otherwise every pair.
module booth_tb;
    reg  [7:0] MR;
    reg  [7:0] MD;
    wire [8:0] PP0;
    wire [8:0] PP1;
    wire [8:0] PP2;
    wire [8:0] PP3;
    wire [3:0] A;

    integer    mr;
    integer    md;
    integer    file;
    reg [1023:0] path;

    booth dut (.MR(MR), .MD(MD), .PP0(PP0), .PP1(PP1), .PP2(PP2), .PP3(PP3), .A(A));

    task apply;
        input [7:0] multiplier;
        input [7:0] multiplicand;
        begin
            MR = multiplier;
            MD = multiplicand;
            #(`WAIT_NS);
            $display("%b %b %b %b %b %b %b", MR, MD, PP3, PP2, PP1, PP0, A);
        end
    endtask

    initial begin
        if ($value$plusargs("pairs=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("booth_tb: cannot open %0s", path);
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
