# ==============================================================================
# test_search.py : differential evolution over the knobs
# ==============================================================================

from pathlib import Path

import pytest

from aegle_size import design, predict, search, sizing, tables

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = design.load()
TOY_OPTIMUM = {"it_ua": 85.0, "id_ua": 45.0}


def toy_task(arguments):
    """A bowl on the knob grid, least at TOY_OPTIMUM."""
    knobs, context = arguments
    value = sum(((knobs[name] - best) / 10.0) ** 2 for name, best in TOY_OPTIMUM.items())
    return {"knobs": knobs, "scalar": value, "key": (value,)}


def toy_context(names=tuple(TOY_OPTIMUM)):
    base = tuple(sorted((name, value) for name, value in sizing.KNOBS.items() if name not in names))
    return search.Context(DEFAULT, "unused", "toy", (), names, base)


def toy_search(workers):
    trials = search.Trials(toy_context(), task=toy_task, workers=workers)
    best = search.minimise(trials, seed=3, population=4, generations=8, polish=10)
    return best, trials.order


def test_short_search_reaches_the_optimum_of_a_bowl():
    best, _ = toy_search(workers=1)
    assert {name: best["knobs"][name] for name in TOY_OPTIMUM} == TOY_OPTIMUM


def test_count_limited_search_does_not_depend_on_the_workers():
    one, order_one = toy_search(workers=1)
    two, order_two = toy_search(workers=2)
    assert one["knobs"] == two["knobs"]
    assert order_one == order_two


def test_trials_work_out_each_set_of_knobs_once():
    calls = []

    def counted(arguments):
        calls.append(arguments[0]["it_ua"])
        return toy_task(arguments)

    trials = search.Trials(toy_context(("it_ua",)), task=counted, workers=1)
    # 84.9 and 85.1 land on the same 5 uA step
    results = trials.rank([[84.9], [85.1], [60.0]])
    assert [result["knobs"]["it_ua"] for result in results] == [85.0, 85.0, 60.0]
    assert calls == [85.0, 60.0]
    trials.rank([[85.0]])
    assert calls == [85.0, 60.0]


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_best_is_the_least_exact_rank(order):
    trials = search.Trials(toy_context(("it_ua",)), task=toy_task, workers=1)
    trials.known = {("a",): {"knobs": "a", "key": (order[0],)}, ("b",): {"knobs": "b", "key": (order[1],)},
                    ("c",): {"knobs": "c", "error": "no operating point"}}
    trials.order = [("c",), ("a",), ("b",)]
    assert trials.best()["knobs"] == ("a" if order[0] < order[1] else "b")


def test_no_trial_with_an_operating_point_fails():
    trials = search.Trials(toy_context(("it_ua",)), task=toy_task, workers=1)
    trials.known = {("c",): {"knobs": "c", "error": "no operating point"}}
    trials.order = [("c",)]
    with pytest.raises(predict.SolverError, match="no trial gives an operating point"):
        trials.best()


# ------------------------------------------------------------------------------
# A reduced problem of the real sizing
# ------------------------------------------------------------------------------
# Only IT moves, every other knob at its default, screened at tt alone. Every
# IT on its 5 uA grid is tried once, and a short search must reach the best.

def test_short_search_reaches_the_optimum_of_one_knob():
    device_tables = tables.shared(ROOT / "build" / "tables")
    corners = [corner for corner in design.spec_corners() if corner[0] == "tt"]
    context = search.context_for(DEFAULT, device_tables, corners, "reduced", names=("it_ua",))
    search.prepare(context)
    low, high, step = sizing.BOUNDS["it_ua"]
    every = search.Trials(context)
    every.rank([[low + step * number] for number in range(int(round((high - low) / step)) + 1)])
    known = every.best()

    found = search.minimise(search.Trials(context), seed=1, population=4, generations=4, polish=0)
    assert found["knobs"]["it_ua"] == known["knobs"]["it_ua"], (
        f"search found IT = {found['knobs']['it_ua']:g} uA, every step gives {known['knobs']['it_ua']:g} uA")


# ------------------------------------------------------------------------------
# Knobs on their grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [(12.4, 10.0), (12.6, 15.0), (200.0, 80.0), (-3.0, 10.0)])
def test_knob_on_its_step_and_range(value, expected):
    assert sizing.quantized(dict(sizing.KNOBS, id_ua=value))["id_ua"] == expected


@pytest.mark.parametrize("k, id_ua, expected", [(0.0, 30.0, 0.0), (0.1, 30.0, 0.0833333333), (0.45, 30.0, 0.4166666667),
                                                (0.45, 10.0, 0.25)])
def test_k_on_whole_cancel_fingers(k, id_ua, expected):
    found = sizing.quantized(dict(sizing.KNOBS, k=k, id_ua=id_ua))
    assert found["k"] == pytest.approx(expected, abs=1e-8)
    fingers = (1 - 2 * found["k"]) * id_ua / 2 / 2.5
    assert fingers == pytest.approx(round(fingers), abs=1e-6) and round(fingers) >= 1


def test_fixed_common_mode_leaves_vcm_out_of_the_search():
    fixed = design.Design(**{**DEFAULT.__dict__, "common_mode_v": 1.4})
    assert "vcm_v" not in sizing.knob_names(fixed)
    assert "vcm_v" in sizing.knob_names(DEFAULT)
    assert sizing.common_mode(sizing.KNOBS, fixed) == 1.4


def test_search_starts_from_the_knobs_given():
    start = dict(sizing.KNOBS, it_ua=85.0, id_ua=45.0)
    trials = search.Trials(toy_context(), task=toy_task, workers=1)
    search.minimise(trials, seed=3, population=2, generations=0, polish=0, start=start)
    first = dict(trials.order[0])
    assert (first["it_ua"], first["id_ua"]) == (85.0, 45.0)
