"""Bit-by-bit link: pulse sum, frequency offset, slicers, bit map and demux launches."""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

from imphase.bitmap import BITMAP, data_word
from lanemodel import link as analog
from lanemodel.clock import STEP_S
from lanemodel.link import D0, D1, E0, E1, Link, ctle_output, pack
from lanemodel.loop import Schedule
from lanemodel.params import PERIOD, UI, ParameterError, load

CASE = Path(__file__).parent / "cases" / "lanemodel_synthetic_tt.json"


@pytest.fixture(scope="module")
def params():
    return load(CASE)


def single_pulse_link(params, tx_start=40e-12):
    model = Link(params, tx_start_s=tx_start, jitter=False, noise=False)
    model.symbols[:] = 0
    model.symbols[0] = 1
    return model


def test_single_pulse_gives_back_h(params):
    print("one +1 symbol: v(t_0 + x) = dc + h(x)")
    model = single_pulse_link(params)
    h, t0, dt, dc = model.state[8], params.pulse.t0_s, params.pulse.dt_s, params.pulse.dc_v
    for x in (150e-12, 230.25e-12, 255e-12, 281.7e-12, 400e-12):
        v = ctle_output(40e-12 + x, h, t0, dt, dc, model.constants, model.counters, model.symbols,
                        model.tx_times, model.tx_bits)
        assert v == pytest.approx(dc + float(params.pulse.at(x)), abs=1e-12)
    peak = ctle_output(40e-12 + 255e-12, h, t0, dt, dc, model.constants, model.counters, model.symbols,
                       model.tx_times, model.tx_bits)
    assert peak == pytest.approx(0.15, abs=1e-3)


def test_slicer_samples_h_at_its_decision_instant(params):
    print("a slicer's value is h at its clock crossing plus the sample delay")
    model = single_pulse_link(params, tx_start=0.0)
    model.set_code(0, 180, -1.0)
    model.set_code(1, 244, -1.0)
    k = model.start_clocks(0.0)
    model.compute(k + 6)
    for cycle in range(k, k + 6):
        for pin in (D0, D1, E0, E1):
            crossing, value, decision, _ = model.samples(pin, cycle)
            instant = crossing + params.sample_delay_s
            assert value == pytest.approx(float(params.pulse.at(instant)), abs=1e-12)
            assert decision == int(value > 0)


def test_clock_crossings_follow_the_code_map(params):
    model = Link(params, ref_start_s=16.7e-12, jitter=False, noise=False)
    model.set_code(0, 100, -1.0)
    model.set_code(1, 164, -1.0)
    k = model.start_clocks(0.0)
    tables = model.code_map.tables
    crossing = model.crossing_time(D0, k + 3)
    assert crossing == pytest.approx(16.7e-12 + (k + 3) * PERIOD + tables[0, 100], abs=1e-18)
    order = [model.crossing_time(pin, k + 3) for pin in (D0, E0, D1, E1)]
    print("crossings in one cycle (ps):", [round((t - order[0]) * 1e12, 2) for t in order])
    assert np.all(np.diff(order) > 0) and order[-1] - order[0] < PERIOD


def spaced_samples(params, spacing, jitter, duty=0.0):
    model = Link(params, tx_start_s=0.0, jitter=jitter, noise=False, spacing_s=spacing, duty_s=duty)
    model.symbols[:] = 0
    model.symbols[0] = 1
    model.set_code(0, 180, -1.0)
    model.set_code(1, 244, -1.0)
    k = model.start_clocks(0.0)
    return {(pin, cycle): model.samples(pin, cycle) for cycle in range(k, k + 6) for pin in (D0, D1, E0, E1)}


@pytest.mark.parametrize("spacing", [3.7e-12, -2.1e-12])
@pytest.mark.parametrize("jitter", [False, True])
def test_spacing_error_moves_the_edge_instants_alone(params, spacing, jitter):
    print(f"spacing {spacing * 1e12:+.1f} ps: edge instants move by it, data instants stay")
    nominal = spaced_samples(params, 0.0, jitter)
    spaced = spaced_samples(params, spacing, jitter)
    for (pin, cycle), (crossing, value, _, _) in spaced.items():
        moved = crossing - nominal[pin, cycle][0]
        if pin in (E0, E1):
            assert moved == pytest.approx(spacing, abs=1e-18)
        else:
            assert moved == 0.0 and value == nominal[pin, cycle][1]
        if not jitter:
            instant = nominal[pin, cycle][0] + (spacing if pin in (E0, E1) else 0.0) + params.sample_delay_s
            assert value == pytest.approx(float(params.pulse.at(instant)), abs=1e-12)


@pytest.mark.parametrize("duty", [1.3e-12, -0.9e-12])
def test_duty_error_moves_the_complement_instants_alone(params, duty):
    print(f"duty {duty * 1e12:+.1f} ps with spacing +4 ps: D1 moves by the duty error, E1 by both, D0 not")
    nominal = spaced_samples(params, 4e-12, True)
    skewed = spaced_samples(params, 4e-12, True, duty)
    expected = {D0: 0.0, E0: 0.0, D1: duty, E1: duty}
    for (pin, cycle), (crossing, value, _, _) in skewed.items():
        assert crossing - nominal[pin, cycle][0] == pytest.approx(expected[pin], abs=1e-18)
        if pin in (D0, E0):
            assert value == nominal[pin, cycle][1]


def test_duty_error_is_zero_unless_given(params):
    assert Link(params).duty_s == 0.0
    assert Link(params, duty_s=-1e-12).duty_s == -1e-12


@pytest.mark.parametrize("garbled", [float("nan"), "1e-12", None, False, UI / 4])
def test_garbled_duty_error_is_refused(params, garbled):
    with pytest.raises(ParameterError, match="duty error"):
        Link(params, duty_s=garbled)


def test_spacing_error_is_zero_unless_given(params):
    assert Link(params).spacing_s == 0.0
    assert Link(params, spacing_s=-4e-12).spacing_s == -4e-12


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), "4e-12", None, True, 4.0, UI / 4])
def test_garbled_spacing_error_is_refused(params, garbled):
    with pytest.raises(ParameterError):
        Link(params, spacing_s=garbled)


@pytest.mark.parametrize("ppm, sign", [(300.0, -1), (-300.0, 1)])
def test_frequency_offset_moves_the_boundaries(params, ppm, sign):
    print(f"{ppm:+g} ppm: bit boundaries move {sign * 0.614:+.3f} codes a 1 ns cycle")
    model = Link(params, ppm=ppm, jitter=False, noise=False)
    move = (model.bit_start(16 * 1000) - model.bit_start(0) - 1000e-9) / 1000
    assert move / STEP_S == pytest.approx(sign * 0.6144, abs=0.002)


def test_code_change_moves_later_crossings_only(params):
    model = Link(params, jitter=False, noise=False)
    model.set_code(0, 40, -1.0)
    model.set_code(1, 104, -1.0)
    k = model.start_clocks(0.0)
    before = [model.crossing_time(D0, c) for c in range(k, k + 20)]
    change = before[8] + 1e-12
    model.set_code(0, 44, change)
    after = [model.crossing_time(D0, c) for c in range(k, k + 20)]
    moved = np.array(after) - np.array(before)
    step = model.code_map.tables[0, 44] - model.code_map.tables[0, 40]
    print(f"code 40 to 44: step {step * 1e12:.3f} ps after the path latency")
    latency = analog.assumption("code_latency_s")
    for t, shift in zip(before, moved):
        expected = step if t > change + latency else 0.0
        assert shift == pytest.approx(expected, abs=1e-18)


def test_trim_raises_the_trip_point(params):
    print("5 mV in: trims 2 (3.6 mV) and 3 (5.4 mV) decide 1 and 0")
    model = single_pulse_link(params, tx_start=0.0)
    model.symbols[0] = 0
    model.constants[analog.H_DC] = 5e-3
    model.set_code(0, 180, -1.0)
    model.set_code(1, 244, -1.0)
    k = model.start_clocks(0.0)
    assert model.samples(D0, k + 2)[2] == 1
    model.set_trim(D0, 2, -1.0)
    assert model.samples(D0, k + 2)[2] == 1
    model.set_trim(D0, 3, -1.0)
    assert model.samples(D0, k + 2)[2] == 0
    assert model.samples(D1, k + 2)[2] == 1
    model.set_trim(D0, -31, -1.0)
    assert model.samples(D0, k + 2)[2] == 1
    with pytest.raises(ValueError):
        model.set_trim(D0, 32, -1.0)


def serial_stream(count, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_bit_map_packing_round_trips():
    print("dq packed by the model, read back with imphase.bitmap.data_word")
    stream = serial_stream(2 * 4 * 64)
    decision = np.zeros((4, analog.RING), dtype=np.int64)
    for cycle in range(stream.size // 4):
        decision[D0, cycle] = stream[4 * cycle]
        decision[E0, cycle] = stream[4 * cycle + 1]
        decision[D1, cycle] = stream[4 * cycle + 2]
        decision[E1, cycle] = stream[4 * cycle + 3]
    data = stream.reshape(-1, 4)[:, [0, 2]].reshape(-1)

    captures = []
    for m in range(12):
        dq, eq = pack(8 + 4 * m, 0, 1, *analog.capture_plan(), decision)
        capture = {f"dq{j}": (dq >> j) & 1 for j in range(8)}
        capture.update({f"eq{j}": (eq >> j) & 1 for j in range(8)})
        captures.append(capture)
    for m in range(1, 12):
        word = data_word((captures[m - 1], captures[m]))
        assert word == data[2 * (8 + 4 * m):2 * (8 + 4 * m) + 8].tolist()

    # every edge output holds the sample at its serial offset
    for m in range(1, 11):
        for name, (offset, lag) in BITMAP.items():
            if name.startswith("eq"):
                position = 4 * (8 + 4 * m) + 2 * (offset - 8 * lag)
                assert captures[m][name] == stream[int(position)]


@pytest.mark.parametrize("slip", [1, -1])
def test_slip_moves_the_slipped_demuxes_by_whole_captures(slip):
    print(f"edge word {slip:+d} capture: every edge output 4 cycles {'earlier' if slip > 0 else 'later'}, "
          "the data outputs as they were")
    slicers, cycles = analog.capture_plan()
    slipped_slicers, slipped_cycles = analog.capture_plan(slip=slip)
    edge = np.array([name.startswith("eq") for name in analog.OUTPUTS])
    assert slipped_slicers.tolist() == slicers.tolist()
    assert (slipped_cycles[edge] == cycles[edge] - 4 * slip).all()
    assert (slipped_cycles[~edge] == cycles[~edge]).all()


def test_slip_of_one_demux_moves_its_four_outputs():
    _, cycles = analog.capture_plan()
    _, slipped = analog.capture_plan(slip=1, slipped=("D1",))
    moved = [name for name, before, after in zip(analog.OUTPUTS, cycles, slipped) if before != after]
    print(f"D1 one capture late moves {moved}")
    assert moved == ["dq4", "dq5", "dq6", "dq7"]
    assert (cycles - slipped)[4:8].tolist() == [4, 4, 4, 4]


def test_slipped_capture_holds_the_samples_one_capture_back():
    stream = serial_stream(4 * 4 * 64)
    decision = np.zeros((4, analog.RING), dtype=np.int64)
    for cycle in range(stream.size // 4):
        for slicer, place in ((D0, 0), (E0, 1), (D1, 2), (E1, 3)):
            decision[slicer, cycle] = stream[4 * cycle + place]
    changed = 0
    for m in range(2, 12):
        first = 8 + 4 * m
        dq, eq = pack(first, 0, 1, *analog.capture_plan(), decision)
        slipped_dq, slipped_eq = pack(first, 0, 1, *analog.capture_plan(slip=1), decision)
        _, earlier_eq = pack(first - 4, 0, 1, *analog.capture_plan(), decision)
        assert slipped_dq == dq and slipped_eq == earlier_eq
        changed += slipped_eq != eq
    print(f"slipped edge word equal to the capture before it in 10 captures, {changed} of them changed")
    assert changed >= 8


def test_slips_follow_the_releases(params):
    _, cycles = analog.capture_plan()
    model = Link(params, slips=(1, 0))
    applied = [model.release(index) for index in range(4)]
    print(f"slips (1, 0): {applied} at releases 0 to 3")
    assert applied == [1, 0, 0, 0]
    assert model.plan_cycles.tolist() == cycles.tolist()
    model.release(0)
    assert model.plan_cycles.tolist() != cycles.tolist()
    late = Link(params, slips=(1,))
    assert [late.release(index) for index in range(3)] == [1, 1, 1]
    assert Link(params).release(7) == 0


@pytest.mark.parametrize("slips, slipped", [((), ("E0", "E1")), ((0.5,), ("E0", "E1")), ((True,), ("E0",)),
                                            ((1,), ("D2",))])
def test_garbled_slips_are_refused(params, slips, slipped):
    with pytest.raises(ValueError):
        Link(params, slips=slips, slipped=slipped)


def test_garbled_captures_are_random():
    decision = np.zeros((4, analog.RING), dtype=np.int64)
    garbled = {pack(first, 1 << 40, 9, *analog.capture_plan(), decision)
               for first in range(8)}
    clean = pack(0, 0, 9, *analog.capture_plan(), decision)
    assert clean == (0, 0)
    assert len(garbled) > 4


def test_noise_and_jitter_are_seeded_and_stated(params):
    values = []
    for seed in (3, 3, 4):
        model = Link(params, seed=seed)
        model.set_code(0, 180, -1.0)
        model.set_code(1, 244, -1.0)
        k = model.start_clocks(10e-9)
        values.append([model.samples(D0, c)[1] for c in range(k, k + 50)])
    assert values[0] == values[1] and values[0] != values[2]
    spread = np.std(np.array(values[0]) - np.array(values[2]))
    print(f"difference of two seeds at the same instants: {spread * 1e3:.2f} mV rms")
    assert 0.3e-3 < spread < 10e-3


def test_gaussian_draws_have_unit_variance():
    draws = np.array([analog.gaussian(7, analog.NOISE, n) for n in range(20000)])
    assert abs(draws.mean()) < 0.03 and draws.std() == pytest.approx(1.0, abs=0.03)


def test_traffic_follows_prbs7_then_seeded_bits(params):
    plain = Link(params)
    model = Link(params, traffic_from=1000, traffic_seed=5)
    other = Link(params, traffic_from=1000, traffic_seed=6)
    bits = model.bits(np.arange(21000))
    assert np.array_equal(bits[:1000], plain.bits(np.arange(1000)))
    traffic = bits[1000:]
    ones = traffic.mean()
    period = min(int(np.sum(traffic[:2000] != plain.bits(np.arange(shift, shift + 2000))))
                 for shift in range(127))
    print(f"seed 5 from bit 1000: {ones:.3f} ones, {period} of 2000 bits off the nearest PRBS7 shift, "
          f"{int(np.sum(traffic != other.bits(np.arange(1000, 21000))))} of 20000 off seed 6")
    assert abs(ones - 0.5) < 0.02
    assert period > 800
    assert np.sum(traffic != other.bits(np.arange(1000, 21000))) > 9000
    assert [model.bit(n) for n in (999, 1000, 4321)] == [int(b) for b in bits[[999, 1000, 4321]]]


def test_held_traffic_is_a_steady_one(params):
    model = Link(params, traffic_from=300)
    bits = model.bits(np.arange(600))
    print(f"held from bit 300: {int(bits[:300].sum())} ones before, {int(bits[300:].sum())} of 300 after")
    assert np.array_equal(bits[:300], Link(params).bits(np.arange(300)))
    assert np.all(bits[300:] == 1)


def test_pulse_sum_uses_the_traffic(params):
    model = Link(params, tx_start_s=0.0, jitter=False, noise=False, traffic_from=40, traffic_seed=3)
    h, t0, dt, dc = model.state[8], params.pulse.t0_s, params.pulse.dt_s, params.pulse.dc_v
    for tau in (60 * UI + 13e-12, 85 * UI + 41e-12):
        sent = np.arange(int(tau / UI) + 1)
        levels = 2 * model.bits(sent) - 1
        expected = dc + float(np.sum(levels * params.pulse.at(tau - sent * UI)))
        v = ctle_output(tau, h, t0, dt, dc, model.constants, model.counters, model.symbols,
                        model.tx_times, model.tx_bits)
        print(f"v({tau * 1e12:.1f} ps) = {v * 1e3:.3f} mV, summed here {expected * 1e3:.3f} mV")
        assert v == pytest.approx(expected, abs=1e-9)


def test_a_negative_traffic_seed_raises(params):
    with pytest.raises(ValueError):
        Link(params, traffic_from=10, traffic_seed=-3)


# demux launches
PS = 1e-12


def released_schedule(params, delays, seed=3):
    """A schedule of a lane whose clocks run from 0 and whose dividers are released, E0 and E1 at delays."""
    model = Link(dataclasses.replace(params, eq_after_ck2g_e_s=delays), seed=seed)
    model.set_code(0, 180, -1.0)
    model.set_code(1, 244, -1.0)
    schedule = Schedule(model, seed=seed)
    schedule.clocks_from = 0.0
    model.start_clocks(0.0)
    schedule.div_rst_fall = 0.0
    schedule._release_dividers()
    return schedule


def applied_events(schedule, until):
    """Every divider event in time order, as a logic applying the schedule sees them, up to a time."""
    events = []
    while schedule.dividers and schedule.t < until:
        count = schedule.plan()
        if count <= 0:
            break
        for i in range(count):
            if schedule.captures[i] >= 0:
                events.append((float(schedule.times[i]), int(schedule.kinds[i]), int(schedule.values[i]),
                               int(schedule.captures[i]), int(schedule.which[i])))
        schedule.commit(count)
    return events


def bit_map_content(schedule, c):
    """dq and eq of capture c from the slicer decisions and the bit map's offsets."""
    model = schedule.link
    first = int(schedule.timing_counts[analog.FIRST_CYCLE]) + 4 * c - 8
    slicers, cycles = analog.capture_plan()
    bits = [model.samples(int(slicer), first + int(cycle))[2] for slicer, cycle in zip(slicers, cycles)]
    return (sum(bit << j for j, bit in enumerate(bits[:8])), sum(bit << j for j, bit in enumerate(bits[8:])))


def seen_at_edges(events):
    """eq just before each ck2g_e rise and dq just before each ck2g_d rise, by capture."""
    dq = eq = 0
    at_e, at_d = {}, {}
    for _, kind, value, capture, _ in events:
        if kind == analog.E_RISE:
            at_e[capture] = eq
        elif kind == analog.D_RISE:
            at_d[capture] = dq
        elif kind == analog.DQ_SET:
            dq = value
        elif kind == analog.EQ_SET:
            eq = value
    return at_e, at_d


@pytest.mark.parametrize("delays, behind", [
    ((77 * PS, 210 * PS), (1, 0)),
    ((48 * PS, 216 * PS), (1, 0)),
    ((120 * PS, 230 * PS), (1, 0)),
    ((480 * PS, 200 * PS), (1, 0)),
])
def test_edge_word_at_ck2g_e_against_the_next_dq_capture(params, delays, behind):
    print(f"E0 {delays[0] / PS:g} ps, E1 {delays[1] / PS:g} ps after ck2g_e: at each ck2g_e rise E0's "
          f"nibble is {behind[0]} and E1's {behind[1]} captures behind the dq of the next ck2g_d")
    schedule = released_schedule(params, delays)
    events = applied_events(schedule, 40e-9)
    at_e, at_d = seen_at_edges(events)
    checked = 0
    for m in range(4, 60):
        if m not in at_e or m + 1 not in at_d:
            continue
        dq, _ = bit_map_content(schedule, m + 1)
        assert at_d[m + 1] == dq
        for nibble, late in zip((0x0F, 0xF0), behind):
            _, eq = bit_map_content(schedule, m + 1 - late)
            assert at_e[m] & nibble == eq & nibble
        checked += 1
    print(f"{checked} captures checked")
    assert checked >= 50


@pytest.mark.parametrize("delays", [(77 * PS, 210 * PS), (480 * PS, 200 * PS)])
def test_each_launch_sets_its_own_nibble_at_its_own_delay(params, delays):
    schedule = released_schedule(params, delays)
    events = applied_events(schedule, 20e-9)
    rises = {capture: t for t, kind, _, capture, _ in events if kind == analog.E_RISE}
    eq = None
    launches = [0, 0]
    for t, kind, value, capture, which in events:
        if kind != analog.EQ_SET:
            continue
        group = 1 if which == analog.E1_SET else 0
        assert which in (analog.EQ_SET, analog.E1_SET)
        assert t - rises[capture] == pytest.approx(delays[group], abs=1e-18)
        if eq is not None and capture >= 4:
            assert (value ^ eq) & (0x0F if group else 0xF0) == 0
        eq = value
        launches[group] += 1
    print(f"{launches[0]} launches of E0 and {launches[1]} of E1, each changing its own nibble alone")
    assert min(launches) >= 30 and abs(launches[0] - launches[1]) <= 1


@pytest.mark.parametrize("delays, ahead, held", [
    ((77 * PS, 210 * PS), [1, 2], [1, 1]),
    ((120 * PS, 230 * PS), [1, 2], [1, 1]),
    ((30 * PS, 480 * PS), [1, 2], [1, 1]),
    ((480 * PS, 200 * PS), [1, 2], [2, 0]),
])
def test_launch_captures_known_answers(delays, ahead, held):
    assert analog.launch_captures(delays) == (ahead, held)


@pytest.mark.parametrize("delays", [(77 * PS,), (77 * PS, 210 * PS, 5 * PS), (0.0, 210 * PS), (-5 * PS, 210 * PS),
                                    (77 * PS, 77 * PS), (77 * PS, 690 * PS), (500 * PS, 210 * PS),
                                    (float("nan"), 210 * PS), (77 * PS, float("inf")),
                                    ("77p", 210 * PS), (True, 210 * PS), None, "77p"])
def test_launch_delay_out_of_range_raises(params, delays):
    print(f"refused: launch delays {delays!r}")
    with pytest.raises(ParameterError):
        analog.launch_captures(delays)


def test_schedule_refuses_a_launch_delay_out_of_range(params):
    with pytest.raises(ParameterError):
        released_schedule(params, (77 * PS, float("nan")))
    with pytest.raises(ParameterError):
        released_schedule(params, (77 * PS, 700 * PS))


@pytest.mark.parametrize("offset", [0.1, 0.3, 0.5])
def test_e1_launches_only_after_a_ck2g_e_rise_before_the_stop(params, offset):
    schedule = released_schedule(params, (77 * PS, 210 * PS))
    events = applied_events(schedule, 10e-9)
    stop = schedule.t + offset * 4 * PERIOD
    schedule.div_rst_fall = None
    schedule._stop_dividers(stop)
    events += applied_events(schedule, 20e-9)
    rises = {capture: t for t, kind, _, capture, _ in events if kind == analog.E_RISE}
    launched = {capture for _, _, _, capture, which in events if which == analog.E1_SET}
    before = {capture for capture, t in rises.items() if t < stop}
    print(f"stop {offset:g} captures after the last event: E1 launched for captures up to {max(launched)}, "
          f"ck2g_e rose before the stop up to {max(before)}, its last rise {(stop - max(rises.values())) / PS:.0f} ps "
          "before the stop")
    assert launched == before
    assert all(t < stop for t in rises.values())
