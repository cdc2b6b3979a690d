// Behavioural model of the DASLA limiting amplifier, trim DAC and calibration short.
`include "constants.vams"
`include "disciplines.vams"

module dasla_la(inp, inn, outp, outn, cal_short, code5, code4, code3, code2, code1, code0);
  inout inp, inn, outp, outn;
  inout cal_short, code5, code4, code3, code2, code1, code0;
  electrical inp, inn, outp, outn;
  electrical cal_short, code5, code4, code3, code2, code1, code0;
  electrical x1, x2;

  parameter real gain = 100.0 from (0:inf);          // small-signal differential gain, V/V
  parameter real fp1 = 3.0e9 from (0:inf);           // first pole, Hz
  parameter real fp2 = 3.0e9 from (0:inf);           // second pole, Hz
  parameter real vlim = 0.2 from (0:inf);            // limited output, differential peak, V
  parameter real vos = 0.0;                          // input-referred offset, V
  parameter real lsb = 0.7e-3 from [0:inf);          // input-referred trim step, V per code
  parameter real vn = 5.0e-9 from [0:inf);           // input noise density, V/sqrt(Hz)
  parameter real vth = 0.9;                          // logic threshold of the control pins, V
  parameter real vedge = 0.02 from (0:inf);          // width of the control pins' soft threshold, V
  parameter real vcm = 1.2;                          // output common mode, V

  real code, short, vin, tau1, tau2;

  // Soft threshold of one logic pin
  analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    begin
      level = 0.5 * (1.0 + tanh((v - threshold) / width));
    end
  endfunction

  analog begin
    tau1 = 1.0 / (2.0 * `M_PI * fp1);
    tau2 = 1.0 / (2.0 * `M_PI * fp2);

    // TRIM CODE AND CALIBRATION SHORT
    code = 32.0 * level(V(code5), vth, vedge) + 16.0 * level(V(code4), vth, vedge)
         + 8.0 * level(V(code3), vth, vedge) + 4.0 * level(V(code2), vth, vedge)
         + 2.0 * level(V(code1), vth, vedge) + level(V(code0), vth, vedge);
    short = level(V(cal_short), vth, vedge);

    // INPUT-REFERRED SIGNAL
    // A higher code lowers the output by one step, code 32 adds nothing, and the
    // calibration unit raises it by half a step while the input is shorted.
    vin = (1.0 - short) * V(inp, inn) + vos - lsb * (code - 32.0) + 0.5 * lsb * short;

    // GAIN, FIRST POLE, LIMIT, SECOND POLE
    I(x1) <+ V(x1) - gain * vin + ddt(tau1 * V(x1));
    I(x1) <+ white_noise(gain * gain * vn * vn, "input");
    I(x2) <+ V(x2) - vlim * tanh(V(x1) / vlim) + ddt(tau2 * V(x2));

    // OUTPUT
    V(outp) <+ vcm + 0.5 * V(x2);
    V(outn) <+ vcm - 0.5 * V(x2);
  end
endmodule
