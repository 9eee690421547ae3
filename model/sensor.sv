`timescale 1s/1fs

// The sensor is brought up to date only when an input or a published phase changes, so the model
// reads C_T and C_B at its own instants. While the time is 0 it holds its static equilibrium, as a
// transient from an operating point starts.
module sensor (
  input logic moving,
  input real c0, imbalance, d0, proof_mass, resonance, quality, standard_gravity,
  input real acceleration, deflection_step,
  input real mass,
  input real top_start, top_target, top_tau, top_since,
  input real bot_start, bot_target, bot_tau, bot_since,
  input logic [3:0] phases,
  output real c_top = 0.0, c_bot = 0.0, displacement = 0.0,
  output real impulse = 0.0
);

  localparam real TWO_PI = 6.283185307179586;
  localparam int TOP = 0;
  localparam int BOT = 1;

  real position = 0.0;
  real velocity = 0.0;
  realtime time_was = 0.0;

  // drive of each plate and acceleration since time_was
  real start [2];
  real target [2];
  real tau [2];
  real since [2];
  real pushed = 0.0;

  // transition matrix of the segment and its system matrix [0 1; a21 a22]
  real e11, e12, e21, e22, a21, a22;

  function automatic real direction(input int plate);
    return plate == TOP ? 1.0 : -1.0;
  endfunction

  function automatic real rest(input int plate);
    return c0 * (1.0 + direction(plate) * imbalance / c0 / 2.0);
  endfunction

  function automatic real gap(input int plate, input real x);
    return 1.0 - direction(plate) * x / d0;
  endfunction

  function automatic real spring();
    return proof_mass * (TWO_PI * resonance) ** 2;
  endfunction

  function automatic real level_at(input int plate, input real when);
    if (tau[plate] > 0.0)
      return target[plate] + (start[plate] - target[plate]) * $exp(-(when - since[plate]) / tau[plate]);
    return target[plate];
  endfunction

  // plate force C_rest V^2 / (2 d0 gap^2), positive toward the top plate
  function automatic real net_force(input real x);
    real total;
    total = proof_mass * standard_gravity * pushed;
    for (int plate = TOP; plate <= BOT; plate++)
      total += direction(plate) * rest(plate) * (level_at(plate, $realtime) - mass) ** 2
               / (2.0 * d0 * gap(plate, x) ** 2);
    return total;
  endfunction

  task automatic check_values();
    if (!(d0 > 0 && proof_mass > 0 && resonance > 0 && quality > 0 && c0 > 0))
      $fatal(1, "the moving sensor needs positive d0, proof_mass, resonance, quality and c0");
  endtask

  // static equilibrium under the present drive, by fixed-point iteration
  task automatic settle();
    real x, next;
    check_values();
    x = 0.0;
    for (int i = 0; i < 200; i++) begin
      next = net_force(x) / spring();
      if (gap(TOP, next) <= 0.0 || gap(BOT, next) <= 0.0)
        $fatal(1, "the sensor pulls in at rest");
      if (next == x || $abs(next - x) <= 1e-15 * d0) begin
        position = next;
        velocity = 0.0;
        return;
      end
      x = next;
    end
    $fatal(1, "the sensor has no static equilibrium under its rest forces");
  endtask

  task automatic transition(input real h);
    real sigma, delta, rate, cosine, sine;
    sigma = a22 / 2.0;
    delta = sigma * sigma + a21;
    if (delta < 0.0) begin
      rate = $sqrt(-delta);
      cosine = $cos(rate * h);
      sine = $sin(rate * h) / rate;
    end else if (delta > 0.0) begin
      rate = $sqrt(delta);
      cosine = $cosh(rate * h);
      sine = $sinh(rate * h) / rate;
    end else begin
      cosine = 1.0;
      sine = h;
    end
    e11 = $exp(sigma * h) * (cosine - sigma * sine);
    e12 = $exp(sigma * h) * sine;
    e21 = $exp(sigma * h) * sine * a21;
    e22 = $exp(sigma * h) * (cosine + sigma * sine);
  endtask

  // state change from a force exp(-rate t) applied over h, per newton
  task automatic response(input real rate, h, output real dx, dv);
    real determinant, decay;
    determinant = rate * (a22 + rate) - a21;
    decay = $exp(-rate * h);
    dx = ((a22 + rate) * e12 - (e22 - decay)) / determinant / proof_mass;
    dv = (-a21 * e12 + rate * (e22 - decay)) / determinant / proof_mass;
  endtask

  // Exact for the segment's exponential drive, with the force's x dependence linearised at the
  // segment's start and its stiffness taken at the segment's mean square voltage.
  task automatic advance(input real now);
    real h, softening, constant, x, v, dx, dv, factor, offset, amount, mean;
    h = now - time_was;
    check_values();
    softening = 0.0;
    constant = proof_mass * standard_gravity * pushed;
    for (int plate = TOP; plate <= BOT; plate++) begin
      offset = target[plate] - mass;
      amount = level_at(plate, time_was) - target[plate];
      mean = offset * offset;
      if (tau[plate] > 0.0)
        mean += 2.0 * offset * amount * tau[plate] / h * (1.0 - $exp(-h / tau[plate]))
                + amount * amount * tau[plate] / (2.0 * h) * (1.0 - $exp(-2.0 * h / tau[plate]));
      softening += rest(plate) * mean / (d0 * d0 * gap(plate, position) ** 3);
      impulse += direction(plate) * rest(plate) * mean * h / (2.0 * d0 * gap(plate, position) ** 2);
      constant += direction(plate) * rest(plate) * offset * offset / (2.0 * d0 * gap(plate, position) ** 2);
    end
    if (softening >= spring())
      $fatal(1, "the plate forces pull the sensor in at %.9e s", now);
    a21 = -(spring() - softening) / proof_mass;
    a22 = -TWO_PI * resonance / quality;
    transition(h);

    v = e21 * position + e22 * velocity;
    x = e11 * position + e12 * velocity;
    response(0.0, h, dx, dv);
    x += (constant - softening * position) * dx;
    v += (constant - softening * position) * dv;
    for (int plate = TOP; plate <= BOT; plate++)
      if (tau[plate] > 0.0) begin
        offset = target[plate] - mass;
        amount = level_at(plate, time_was) - target[plate];
        factor = direction(plate) * rest(plate) / (2.0 * d0 * gap(plate, position) ** 2);
        response(1.0 / tau[plate], h, dx, dv);
        x += factor * 2.0 * offset * amount * dx;
        v += factor * 2.0 * offset * amount * dv;
        response(2.0 / tau[plate], h, dx, dv);
        x += factor * amount * amount * dx;
        v += factor * amount * amount * dv;
      end
    position = x;
    velocity = v;
    if (gap(TOP, position) <= 0.0 || gap(BOT, position) <= 0.0)
      $fatal(1, "the proof mass touches a plate at %.9e s", now);
  endtask

  // parallel plates of c0 with the rest imbalance, moved so that C_T - C_B = imbalance + deflection
  task automatic place(input real deflection);
    real skew, difference, travel;
    skew = imbalance / c0;
    difference = imbalance + deflection;
    travel = (difference - c0 * skew) / (c0 + $sqrt(c0 * c0 - difference * (c0 * skew - difference)));
    c_top = c0 * (1.0 + skew / 2.0) / (1.0 - travel);
    c_bot = c0 * (1.0 - skew / 2.0) / (1.0 + travel);
  endtask

  always @(moving, c0, imbalance, d0, proof_mass, resonance, quality, standard_gravity, acceleration,
           deflection_step, mass, top_start, top_target, top_tau, top_since, bot_start, bot_target,
           bot_tau, bot_since, phases) begin
    if (moving && $realtime > time_was)
      advance($realtime);
    time_was = $realtime;

    start[TOP] = top_start;
    target[TOP] = top_target;
    tau[TOP] = top_tau;
    since[TOP] = top_since;
    start[BOT] = bot_start;
    target[BOT] = bot_target;
    tau[BOT] = bot_tau;
    since[BOT] = bot_since;
    pushed = acceleration;

    if (moving && $realtime == 0.0 && d0 > 0 && proof_mass > 0 && resonance > 0 && quality > 0 && c0 > 0)
      settle();
    if (c0 > 0) begin
      displacement = moving ? position : 0.0;
      place((moving ? rest(TOP) / gap(TOP, position) - rest(BOT) / gap(BOT, position) - imbalance : 0.0)
            + deflection_step);
    end
  end

endmodule
