// dumtanh behavioural model: the in-phase channel from baseband input to carrier
//   filter:  y = H(s) x,  H(s) = 1 / (1 + s/(Q w0) + s^2/w0^2)   (unity at DC)
//   core:    z = a0 + a1 y + a3 y^3 + a5 y^5                      (complex)
//   output:  rf = Re{ z exp(j w_LO t) }
// f0, Q and a0..a5 are fitted to the transistors at one corner (bench/model).
// One sample per rising edge of clk, at a fixed step dt.

module biquad (
    input  bit  clk,
    input  real dt,        // sample step, s
    input  real f0,        // natural frequency, Hz
    input  real q,         // quality factor
    input  real x,
    output real y
);
    // bilinear transform of H(s), direct form II transposed
    real k, w0, d, b0, b1, b2, c1, c2;
    real s1 = 0.0, s2 = 0.0;

    always @(posedge clk) begin
        w0 = 2.0 * 3.141592653589793 * f0;
        k  = 2.0 / (dt * w0);                 // s/w0 = k (1 - z^-1) / (1 + z^-1)
        d  = k * k + k / q + 1.0;
        b0 = 1.0 / d;
        b1 = 2.0 / d;
        b2 = 1.0 / d;
        c1 = 2.0 * (1.0 - k * k) / d;
        c2 = (k * k - k / q + 1.0) / d;
        y  = b0 * x + s1;
        s1 = b1 * x - c1 * y + s2;
        s2 = b2 * x - c2 * y;
    end
endmodule

module odd_series (
    input  real y,
    input  real a0_re, a0_im, a1_re, a1_im, a3_re, a3_im, a5_re, a5_im,
    output real z_re, z_im
);
    real y3, y5;
    always_comb begin
        y3 = y * y * y;
        y5 = y3 * y * y;
        z_re = a0_re + a1_re * y + a3_re * y3 + a5_re * y5;
        z_im = a0_im + a1_im * y + a3_im * y3 + a5_im * y5;
    end
endmodule

module dumtanh_model (
    input  bit  clk,
    input  real dt,
    input  real f_lo,
    input  real f0, q,
    input  real a0_re, a0_im, a1_re, a1_im, a3_re, a3_im, a5_re, a5_im,
    input  real x,         // differential baseband input, V
    output real rf         // differential carrier at the load, V
);
    real y, z_re, z_im;
    longint n = 0;         // sample count
    real phase;

    biquad filter (.clk(clk), .dt(dt), .f0(f0), .q(q), .x(x), .y(y));
    odd_series core (.y(y), .a0_re(a0_re), .a0_im(a0_im), .a1_re(a1_re), .a1_im(a1_im),
                     .a3_re(a3_re), .a3_im(a3_im), .a5_re(a5_re), .a5_im(a5_im),
                     .z_re(z_re), .z_im(z_im));

    // Re{z e^{j w t}} = z_re cos(w t) - z_im sin(w t), at the running LO
    always @(negedge clk) begin
        phase = 2.0 * 3.141592653589793 * f_lo * (real'(n) * dt);
        rf = z_re * $cos(phase) - z_im * $sin(phase);
        n = n + 1;
    end
endmodule
