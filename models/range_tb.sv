`timescale 1ns/1ps

// Range changes on the model under seeded loads within the low range's 5 mA, in both
// directions, and the worst deviation of vout from 1.2 V with the change it followed.
module range_tb;
    parameter integer seed = 11;
    parameter integer changes = 20;

    real vdd = 3.3;
    real vref = 0.6;
    real iload = 0.0;
    real vout;
    logic en = 1'b0;
    logic [1:0] hi = 2'b11;

    integer state = seed;
    integer change = -1;
    logic watching = 1'b0;
    real worst = 0.0;
    real worst_time = 0.0;
    integer worst_change = -1;
    real worst_load = 0.0;
    logic worst_high = 1'b0;

    ldo_model dut (.vdd(vdd), .vref(vref), .iload(iload), .en(en), .hi(hi), .vout(vout));

    always #1 begin
        real deviation;
        deviation = vout > 1.2 ? vout - 1.2 : 1.2 - vout;
        if (watching && deviation > worst) begin
            worst = deviation;
            worst_time = $realtime;
            worst_change = change;
            worst_load = iload;
            worst_high = hi[1];
        end
    end

    task automatic move_load(input real target);
        real start;
        start = iload;
        repeat (100) #1 iload = iload + (target - start) / 100.0;
        iload = target;
    endtask

    // make-before-break, 1 us between the two bits
    task automatic to_range(input logic high);
        if (high) begin
            hi[0] = 1'b1;
            #1000 hi[1] = 1'b1;
        end else begin
            hi[1] = 1'b0;
            #1000 hi[0] = 1'b0;
        end
    endtask

    initial begin
        #10000 en = 1'b1;
        move_load(5e-3);
        #190000;
        for (change = 0; change < changes; change = change + 1) begin
            // a new load every other change, settled before the range moves
            if (change % 2 == 0) begin
                move_load(0.5e-3 * (10.0 ** ($dist_uniform(state, 0, 1000) / 1000.0)));
                #50000;
            end
            watching = 1'b1;
            to_range(change % 2 == 1);
            #($dist_uniform(state, 30000, 60000));
            watching = 1'b0;
        end
        $display("range changes: worst deviation %.3f mV at %.3f us, change %0d of %0d (to the %0s range at %.3f mA), seed %0d",
                 worst * 1e3, worst_time * 1e-3, worst_change, changes, worst_high ? "high" : "low",
                 worst_load * 1e3, seed);
        $finish;
    end
endmodule
