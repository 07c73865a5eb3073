// Model bench: tones in, carrier out through an I/Q receiver at the LO.
// plusargs: +f0= +q= +a0_re= ... +a5_im= (model), +tones=FILE ("f amplitude phase_rad" a line),
// +settle= +window= (s), +block= (LO cycles a receiver sample), +out=FILE.
// Each receiver sample is (2/N) sum rf exp(-j w_LO t) over N = 16 * block samples,
// written as "time I Q" with time at the block's centre.
module model_bench;
    localparam int PER_CYCLE = 16;        // RF samples a LO cycle
    localparam int MAX_TONES = 128;
    localparam real PI = 3.141592653589793;

    bit  clk = 0;
    real f_lo = 2.4e9;
    real dt;
    real f0, q, a0_re, a0_im, a1_re, a1_im, a3_re, a3_im, a5_re, a5_im;
    real x = 0.0, rf;
    real tone_f [MAX_TONES];
    real tone_a [MAX_TONES];
    real tone_p [MAX_TONES];
    int  tones = 0;

    dumtanh_model dut (.clk(clk), .dt(dt), .f_lo(f_lo), .f0(f0), .q(q),
        .a0_re(a0_re), .a0_im(a0_im), .a1_re(a1_re), .a1_im(a1_im),
        .a3_re(a3_re), .a3_im(a3_im), .a5_re(a5_re), .a5_im(a5_im), .x(x), .rf(rf));

    task automatic need_real(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("model bench: missing +%s=", name);
            $fatal(1);
        end
    endtask

    initial begin
        string tone_file, out_file;
        real settle, window, t, acc_i, acc_q, f, a, p;
        int block, n_block, in_block, fd, out, got;
        longint total;

        need_real("f0", f0);
        need_real("q", q);
        need_real("a0_re", a0_re);
        need_real("a0_im", a0_im);
        need_real("a1_re", a1_re);
        need_real("a1_im", a1_im);
        need_real("a3_re", a3_re);
        need_real("a3_im", a3_im);
        need_real("a5_re", a5_re);
        need_real("a5_im", a5_im);
        need_real("settle", settle);
        need_real("window", window);
        if (!$value$plusargs("block=%d", block) || block < 1) begin
            $display("model bench: missing or bad +block=");
            $fatal(1);
        end
        if (!$value$plusargs("tones=%s", tone_file) || !$value$plusargs("out=%s", out_file)) begin
            $display("model bench: missing +tones= or +out=");
            $fatal(1);
        end
        if (f0 <= 0.0 || q <= 0.0 || settle < 0.0 || window <= 0.0) begin
            $display("model bench: f0, q and window must be positive, settle not negative");
            $fatal(1);
        end

        fd = $fopen(tone_file, "r");
        if (fd == 0) begin
            $display("model bench: cannot read %s", tone_file);
            $fatal(1);
        end
        while (!$feof(fd)) begin
            got = $fscanf(fd, "%f %f %f\n", f, a, p);
            if (got == 3) begin
                if (tones == MAX_TONES) begin
                    $display("model bench: more than %0d tones", MAX_TONES);
                    $fatal(1);
                end
                tone_f[tones] = f;
                tone_a[tones] = a;
                tone_p[tones] = p;
                tones = tones + 1;
            end else if (got != -1) begin
                $display("model bench: unreadable line in %s", tone_file);
                $fatal(1);
            end
        end
        $fclose(fd);
        if (tones == 0) begin
            $display("model bench: no tones in %s", tone_file);
            $fatal(1);
        end

        out = $fopen(out_file, "w");
        if (out == 0) begin
            $display("model bench: cannot write %s", out_file);
            $fatal(1);
        end
        dt = 1.0 / (PER_CYCLE * f_lo);
        n_block = PER_CYCLE * block;
        total = longint'($ceil((settle + window) / dt));
        acc_i = 0.0;
        acc_q = 0.0;
        in_block = 0;
        for (longint n = 0; n < total; n++) begin
            t = real'(n) * dt;
            x = 0.0;
            for (int k = 0; k < tones; k++)
                x = x + tone_a[k] * $cos(2.0 * PI * tone_f[k] * t + tone_p[k]);
            #1 clk = 1;
            #1 clk = 0;
            #1;
            // receiver: blocks start at the end of the settling time
            if (t >= settle - 0.5 * dt) begin
                acc_i = acc_i + rf * $cos(2.0 * PI * f_lo * t);
                acc_q = acc_q - rf * $sin(2.0 * PI * f_lo * t);
                in_block = in_block + 1;
                if (in_block == n_block) begin
                    $fdisplay(out, "%.12e %.12e %.12e", t - 0.5 * real'(n_block - 1) * dt,
                              2.0 * acc_i / n_block, 2.0 * acc_q / n_block);
                    acc_i = 0.0;
                    acc_q = 0.0;
                    in_block = 0;
                end
            end
        end
        $fclose(out);
        $finish;
    end
endmodule
