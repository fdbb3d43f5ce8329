`include "constants.vams"
`include "disciplines.vams"

module duiker(vdd, vss, inp, inn, outp, outn, g3, g2, g1, g0);

inout vdd, vss, inp, inn, outp, outn, g3, g2, g1, g0;
electrical vdd, vss, inp, inn, outp, outn, g3, g2, g1, g0;
electrical sump, summ, lnap, lnan;
electrical lna_stage1, lna_stage2, lna_noise;
electrical buffer_sump, buffer_summ, drivep, driven;
electrical buffer_stage1, buffer_stage2, buffer_noise;

// INPUT AND FEEDBACK NETWORK
parameter real cin = 2.3e-12 from [0:inf);
parameter real cinb = 0.1e-12 from [0:inf);
parameter real cf0 = 0.155e-12 from (0:inf);
parameter real cfb0 = 0.052e-12 from [0:inf);
parameter real cfb1 = 0.104e-12 from [0:inf);
parameter real cfb2 = 0.208e-12 from [0:inf);
parameter real cfb3 = 0.416e-12 from [0:inf);
parameter real csum0 = 0.05e-12 from [0:inf);
parameter real csb0 = 0 from [0:inf);
parameter real csb1 = 0 from [0:inf);
parameter real csb2 = 0 from [0:inf);
parameter real csb3 = 0 from [0:inf);
parameter real cota = 0.5e-12 from [0:inf);
parameter real rdc = 1e9 from (0:inf);     // LNA DC path, sets the lower corner

// LNA OTA
parameter real a0 = 1.7e4 from (1:inf);
parameter real gbw = 99e6 from (0:inf);
parameter real fp2 = 300e6 from (0:inf);
parameter real vcml = 0.65;
parameter real vos = 0;
parameter real vlna = 0.3 from (0:inf);

// BUFFER
parameter real c1 = 0.25e-12 from [0:inf);
parameter real c2 = 0.125e-12 from (0:inf);
parameter real cbs = 0.05e-12 from [0:inf);
parameter real ab0 = 3000 from (1:inf);
parameter real gbwb = 60e6 from (0:inf);
parameter real fp2b = 150e6 from (0:inf);
parameter real vcmb = 0.37;
parameter real vlim = 0.3 from (0:inf);
parameter real rout = 50 from (0:inf);
parameter real rdcb = 1e10 from (0:inf);   // buffer DC path

// NOISE
parameter real en = 3e-9 from [0:inf);    // V/rtHz at the LNA OTA input
parameter real fc = 1e3 from [0:inf);      // where the low-frequency noise meets the white
parameter real fexp = 1 from (0:inf);      // its slope in power, 1 for flicker
parameter real enb = 5e-9 from [0:inf);   // V/rtHz at the buffer amplifier input

// SUPPLY
parameter real idd = 70e-6;

localparam real code_width = 20e-3;       // tanh width of the code pin threshold
localparam real noise_res = 1.0;

real threshold, in0, in1, in2, in3, cf, csum;
real lna_pole, buffer_pole, lna_in, buffer_in;

analog begin

    // CODE BITS
    // A bit is in (1) while its pin is low.
    threshold = V(vdd, vss) / 2;
    in0 = 0.5 * (1 - tanh((V(g0, vss) - threshold) / code_width));
    in1 = 0.5 * (1 - tanh((V(g1, vss) - threshold) / code_width));
    in2 = 0.5 * (1 - tanh((V(g2, vss) - threshold) / code_width));
    in3 = 0.5 * (1 - tanh((V(g3, vss) - threshold) / code_width));
    cf = cf0 + in0 * cfb0 + in1 * cfb1 + in2 * cfb2 + in3 * cfb3;
    csum = csum0 + in0 * csb0 + in1 * csb1 + in2 * csb2 + in3 * csb3;

    // DOMINANT POLES
    // |A| = 1 at the unity-gain frequency with the second pole in place
    lna_pole = gbw / sqrt(a0 * a0 / (1 + (gbw / fp2) * (gbw / fp2)) - 1);
    buffer_pole = gbwb / sqrt(ab0 * ab0 / (1 + (gbwb / fp2b) * (gbwb / fp2b)) - 1);

    // INPUT AND FEEDBACK NETWORK
    I(inp, sump) <+ cin * ddt(V(inp, sump));
    I(inn, summ) <+ cin * ddt(V(inn, summ));
    I(inp, vss) <+ cinb * ddt(V(inp, vss));
    I(inn, vss) <+ cinb * ddt(V(inn, vss));
    I(sump, lnap) <+ ddt(cf * V(sump, lnap)) + V(sump, lnap) / rdc;
    I(summ, lnan) <+ ddt(cf * V(summ, lnan)) + V(summ, lnan) / rdc;
    I(sump, vss) <+ ddt((csum + cota) * V(sump, vss));
    I(summ, vss) <+ ddt((csum + cota) * V(summ, vss));

    // LNA OTA
    // Each internal node carries a unit conductance, so its current equation reads in volts.
    I(lna_noise, vss) <+ V(lna_noise, vss) / noise_res;
    I(lna_noise, vss) <+ white_noise(en * en, "lna_white");
    I(lna_noise, vss) <+ flicker_noise(en * en * pow(fc, fexp), fexp, "lna_flicker");
    lna_in = V(sump, summ) + vos + V(lna_noise, vss);

    I(lna_stage1, vss) <+ ddt(V(lna_stage1, vss)) / (2 * `M_PI * lna_pole) + V(lna_stage1, vss) - a0 * lna_in;
    I(lna_stage2, vss) <+ ddt(V(lna_stage2, vss)) / (2 * `M_PI * fp2) + V(lna_stage2, vss) - V(lna_stage1, vss);

    V(lnap, vss) <+ vcml - vlna * tanh(V(lna_stage2, vss) / (2 * vlna));
    V(lnan, vss) <+ vcml + vlna * tanh(V(lna_stage2, vss) / (2 * vlna));

    // BUFFER NETWORK
    I(lnap, buffer_summ) <+ c1 * ddt(V(lnap, buffer_summ));
    I(lnan, buffer_sump) <+ c1 * ddt(V(lnan, buffer_sump));
    I(drivep, buffer_summ) <+ c2 * ddt(V(drivep, buffer_summ)) + V(drivep, buffer_summ) / rdcb;
    I(driven, buffer_sump) <+ c2 * ddt(V(driven, buffer_sump)) + V(driven, buffer_sump) / rdcb;
    I(buffer_sump, vss) <+ cbs * ddt(V(buffer_sump, vss));
    I(buffer_summ, vss) <+ cbs * ddt(V(buffer_summ, vss));

    // BUFFER AMPLIFIER
    I(buffer_noise, vss) <+ V(buffer_noise, vss) / noise_res;
    I(buffer_noise, vss) <+ white_noise(enb * enb, "buffer_white");
    buffer_in = V(buffer_sump, buffer_summ) + V(buffer_noise, vss);

    I(buffer_stage1, vss) <+ ddt(V(buffer_stage1, vss)) / (2 * `M_PI * buffer_pole) + V(buffer_stage1, vss) - ab0 * buffer_in;
    I(buffer_stage2, vss) <+ ddt(V(buffer_stage2, vss)) / (2 * `M_PI * fp2b) + V(buffer_stage2, vss) - V(buffer_stage1, vss);

    V(drivep, vss) <+ vcmb + vlim * tanh(V(buffer_stage2, vss) / (2 * vlim));
    V(driven, vss) <+ vcmb - vlim * tanh(V(buffer_stage2, vss) / (2 * vlim));
    I(drivep, outp) <+ V(drivep, outp) / rout;
    I(driven, outn) <+ V(driven, outn) / rout;

    // SUPPLY
    I(vdd, vss) <+ idd;
end

endmodule
