import numpy as np
import pytest

from lanedriver import stepdecks

UI = stepdecks.UI


def ramp(time, start, height, rise=10e-12):
    return height * np.clip((time - start) / rise, 0.0, 1.0)


def runs(main_edge=1.1e-9, main_all=0.4, main_share=0.75, post=-0.1):
    time = np.arange(0.0, 1.6e-9, 0.5e-12)
    level = -0.2
    only_main = level + ramp(time, main_edge, main_all)
    with_post = level + ramp(time, main_edge, main_share * main_all) + ramp(time, main_edge + UI, post)
    return (time, only_main), (time, with_post)


def test_final_steps_split_main_and_post():
    main_only, with_post = runs()
    steps = stepdecks.final_steps(main_only, with_post, 0.75)
    assert steps.main_mv[-1] == pytest.approx(300.0, abs=0.01)
    assert steps.post_mv[-1] == pytest.approx(-100.0, abs=0.01)
    # The main stream crosses half its step LEAD after the origin, the post stream one UI later
    time = np.array(steps.time_ps)
    main = np.array(steps.main_mv)
    assert time[np.argmax(main >= 150.0)] == pytest.approx(stepdecks.LEAD * 1e12, abs=1.0)
    post = np.array(steps.post_mv)
    assert time[np.argmax(post <= -50.0)] == pytest.approx(stepdecks.LEAD * 1e12, abs=1.0)


def test_final_steps_take_the_share_given():
    main_only, with_post = runs(main_share=0.5)
    assert stepdecks.final_steps(main_only, with_post, 0.5).post_mv[-1] == pytest.approx(-100.0, abs=0.01)
    assert stepdecks.final_steps(main_only, with_post, 0.75).post_mv[-1] == pytest.approx(-200.0, abs=0.01)


def test_final_steps_refuse_a_run_without_a_step():
    time = np.arange(0.0, 1.6e-9, 0.5e-12)
    flat = (time, np.full(time.shape, -0.2))
    with pytest.raises(ValueError, match="not a step"):
        stepdecks.final_steps(flat, flat, 0.75)


def test_final_steps_refuse_a_short_run():
    main_only, with_post = runs()
    cut = (main_only[0][:2300], main_only[1][:2300])
    with pytest.raises(ValueError):
        stepdecks.final_steps(cut, with_post, 0.75)


def test_crossing_finds_the_rising_edge_only():
    time = np.linspace(0.0, 1e-9, 1001)
    signal = np.where(time < 0.5e-9, 0.0, 1.0) - np.where(time < 0.2e-9, 0.0, 0.5) * (time < 0.3e-9)
    assert stepdecks.crossing(time, signal, 0.5, 0.0) == pytest.approx(0.4995e-9, abs=1e-12)
    with pytest.raises(ValueError):
        stepdecks.crossing(time, signal, 2.0, 0.0)
