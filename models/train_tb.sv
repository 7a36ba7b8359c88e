`timescale 1ns/1ps

// Seeded load train on the model in each range: steps of random size and spacing with
// 100 ns edges, and the worst deviation of vout from 1.2 V with where it happened.
module train_tb;
    parameter integer seed = 7;
    parameter integer steps = 200;

    real vdd = 3.3;
    real vref = 0.6;
    real iload = 0.0;
    real vout;
    logic en = 1'b0;
    logic [1:0] hi = 2'b11;

    integer state = seed;
    integer step = -1;
    logic watching = 1'b0;
    real worst = 0.0;
    real worst_time = 0.0;
    integer worst_step = -1;
    real worst_from = 0.0;
    real worst_to = 0.0;
    real from_load = 0.0;

    ldo_model dut (.vdd(vdd), .vref(vref), .iload(iload), .en(en), .hi(hi), .vout(vout));

    always #1 begin
        real deviation;
        deviation = vout > 1.2 ? vout - 1.2 : 1.2 - vout;
        if (watching && deviation > worst) begin
            worst = deviation;
            worst_time = $realtime;
            worst_step = step;
            worst_from = from_load;
            worst_to = iload;
        end
    end

    task automatic move_load(input real target);
        real start;
        start = iload;
        repeat (100) #1 iload = iload + (target - start) / 100.0;
        iload = target;
    endtask

    // log-uniform levels between light and full load, 2 to 20 us apart
    task automatic train(input real light, input real full, input string name);
        real level;
        worst = 0.0;
        worst_step = -1;
        watching = 1'b1;
        for (step = 0; step < steps; step = step + 1) begin
            level = light * (full / light) ** ($dist_uniform(state, 0, 1000) / 1000.0);
            from_load = iload;
            move_load(level);
            #($dist_uniform(state, 2000, 20000));
        end
        watching = 1'b0;
        $display("train %s range: worst deviation %.3f mV at %.3f us, step %0d of %0d (%.3f to %.3f mA), seed %0d",
                 name, worst * 1e3, worst_time * 1e-3, worst_step, steps, worst_from * 1e3,
                 worst_to * 1e3, seed);
    endtask

    initial begin
        #10000 en = 1'b1;
        move_load(50e-6);
        #190000;
        train(50e-6, 50e-3, "high");

        // down to the low range at light load, as the controller does
        move_load(50e-6);
        #200000 hi[1] = 1'b0;
        #1000 hi[0] = 1'b0;
        #300000;
        train(50e-6, 5e-3, "low");
        $finish;
    end
endmodule
