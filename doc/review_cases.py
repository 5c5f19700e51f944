"""Second review of the plan: each case worked on exact exp channels."""

import math

import numpy as np


class ExpChannel:
    def __init__(self, tp, tau_up, tau_down, vth):
        self.tp = tp
        self.tau_up = tau_up
        self.tau_down = tau_down
        self.vth = vth

    # waveforms and their inverses
    def f_up(self, t):
        return -math.expm1(-t / self.tau_up)

    def f_down(self, t):
        return math.exp(-t / self.tau_down)

    def f_up_inv(self, v):
        return -self.tau_up * math.log1p(-v)

    def f_down_inv(self, v):
        return -self.tau_down * math.log(v)

    # delay functions, None at or below the domain edge
    def delta_up(self, time):
        x = self.f_down_inv(self.vth) + time + self.tp
        if x <= 0:
            return None
        inner = -self.tau_up * math.log1p(-math.exp(-x / self.tau_down))
        return self.tp + self.f_up_inv(self.vth) - inner

    def delta_down(self, time):
        x = self.f_up_inv(self.vth) + time + self.tp
        if x <= 0:
            return None
        inner = -self.tau_down * math.log(-math.expm1(-x / self.tau_up))
        return self.tp + self.f_down_inv(self.vth) - inner

    def delay(self, rising):
        return self.tp + (self.f_up_inv(self.vth) if rising else self.f_down_inv(self.vth))


def solve_tp_vth(tau_up, tau_down, delay_rise, delay_fall):
    # Vth from the difference of the two steady states, then Tp from the fall
    low, high = 1e-12, 1.0 - 1e-12
    for _ in range(200):
        vth = 0.5 * (low + high)
        difference = -tau_up * math.log1p(-vth) + tau_down * math.log(vth)
        if difference < delay_rise - delay_fall:
            low = vth
        else:
            high = vth
    vth = 0.5 * (low + high)
    return ExpChannel(delay_fall + tau_down * math.log(vth), tau_up, tau_down, vth)


def smallest_pulse(first_edge_delay, second_delta):
    # root of Delta' = Delta + delta_2(Delta - d1) - d1, bracketed and bisected
    def width_out(width):
        delta = second_delta(width - first_edge_delay)
        return -math.inf if delta is None else width + delta - first_edge_delay

    low, high = 0.0, 10.0 * first_edge_delay
    assert width_out(low) <= 0 < width_out(high)
    for _ in range(100):
        middle = 0.5 * (low + high)
        if width_out(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def channel_events(channel, input_edges, after_cancel):
    # one non-inverting channel, settled low; input_edges are (time, rising)
    output = []
    scheduled = []
    t_last = -math.inf
    for time, rising in input_edges:
        delta = (channel.delta_up if rising else channel.delta_down)(time - t_last)
        arrival = -math.inf if delta is None else time + delta
        scheduled.append((arrival, rising))
        if output and arrival <= output[-1][0]:
            output.pop()
            if after_cancel == "last surviving":
                t_last = output[-1][0] if output else -math.inf
            else:
                t_last = arrival
        else:
            output.append((arrival, rising))
            t_last = arrival
    return output, scheduled


def analog_channel(channel, input_edges, step=1e-3, stop=80.0):
    # pure delay, slew-rate limiter on the waveform of the delayed input, comparator at Vth
    count = int(round(stop / step))
    switch = {int(round((time + channel.tp) / step)): rising for time, rising in input_edges}
    value = 0.0
    rising = False
    trace = np.empty(count + 1)
    trace[0] = value
    for index in range(1, count + 1):
        rising = switch.get(index - 1, rising)
        if rising:
            value = channel.f_up(channel.f_up_inv(value) + step)
        else:
            value = channel.f_down(channel.f_down_inv(value) + step) if value > 0 else 0.0
        trace[index] = value

    above = trace > channel.vth
    crossings = np.flatnonzero(above[1:] != above[:-1])
    output = []
    for index in crossings:
        fraction = (channel.vth - trace[index]) / (trace[index + 1] - trace[index])
        output.append(((index + fraction) * step, bool(above[index + 1])))
    return output


def edges_text(edges):
    if not edges:
        return "none"
    return " ".join(f"{'rise' if rising else 'fall'} {time:.2f}" for time, rising in edges)


# case 1: cancel, then retrigger
channel = ExpChannel(10.0, 20.0, 20.0, 0.5)
train = [(0.0, True), (12.0, False), (16.0, True), (28.0, False)]
analog = analog_channel(channel, train)
plan, plan_scheduled = channel_events(channel, train, "last surviving")
fixed, _ = channel_events(channel, train, "cancelling arrival")
held = channel.f_down(channel.f_down_inv(channel.f_up(12.0)) + 4.0)
print(f"case 1: limiter at 26 ps {held:.3f}; analog out {edges_text(analog)}; "
      f"plan (t_last to last survivor) schedules {edges_text(plan_scheduled)}, out {edges_text(plan)}; "
      f"t_last = t + delta(T) {edges_text(fixed)} (ps)")

# case 2: per-event solve against one channel per instance
fall_channel = solve_tp_vth(20.0, 20.0, 30.0, 30.0)
rise_channel = solve_tp_vth(20.0, 20.0, 40.0, 40.0)
mixed_pulse = smallest_pulse(fall_channel.delay(False), rise_channel.delta_up)
single = solve_tp_vth(20.0, 20.0, 40.0, 30.0)
single_pulse = smallest_pulse(single.delay(False), single.delta_up)
probe = -rise_channel.tp
mixed_residual = -fall_channel.delta_down(-rise_channel.delta_up(probe)) - probe
# Beyond about 15 tau delta_up(T) equals its steady state in double precision, so the samples stop there.
samples = np.linspace(-single.delay(False) + 0.5, 300.0, 2001)
single_residual = max(abs(-single.delta_down(-single.delta_up(t)) - t) for t in samples)
print(f"case 2: per event Vth {fall_channel.vth:.3f}, Tp fall {fall_channel.tp:.2f} rise {rise_channel.tp:.2f}, "
      f"smallest low pulse {mixed_pulse:.2f}; one channel Vth {single.vth:.3f} Tp {single.tp:.2f}, "
      f"smallest low pulse {single_pulse:.2f}; -delta_down(-delta_up(T)) at T = {probe:.2f}: "
      f"mixed {probe + mixed_residual:+.2f}; one channel worst residual to 300 ps {single_residual:.1e} ps")

# case 3: clamped load lookup on a buf_8 driving 32 inv_2 inputs
true_channel = ExpChannel(33.0, 40.0, 40.0, 0.5)
liberty_delay = true_channel.delay(True)
clamped = solve_tp_vth(10.0, 10.0, liberty_delay, liberty_delay)
true_pulse = smallest_pulse(liberty_delay, true_channel.delta_down)
clamped_pulse = smallest_pulse(liberty_delay, clamped.delta_down)
print(f"case 3: Liberty delay {liberty_delay:.2f}; clamped tau 10 solves Tp {clamped.tp:.2f} "
      f"Vth {clamped.vth:.3f}; smallest pulse clamped {clamped_pulse:.2f} against {true_pulse:.2f} ps")

# case 4: the plan's rules on a dropped pending row
expected = {("typ_0p90V_25C", "sg13g2_nand3_1", pin) for pin in "ABC"}
released = expected - {("typ_0p90V_25C", "sg13g2_nand3_1", "C")}
pending = set()
unaccounted = expected - released - pending
print(f"case 4: expected {len(expected)}, in channel file {len(released)}, listed {len(pending)}; "
      f"plan's bench judges {len(released)} and has nothing to fail on; "
      f"an expected-arc check finds {len(unaccounted)} unaccounted ({', '.join(sorted(p for _, _, p in unaccounted))})")

# case 5: the NAND circuit against the released file alone
pending = expected - released
needed = expected
missing_plan = needed - released
missed_file = pending
missing_split = needed - released - missed_file
print(f"case 5: NAND circuit needs {len(needed)}, released file holds {len(released)}, listed {len(pending)}; "
      f"circuit lacks {len(missing_plan)} with the released file alone, "
      f"{len(missing_split)} with a separate missed-channel file, bench still judges {len(released)}")
