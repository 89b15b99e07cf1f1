import json

import pytest

from juxtreg import blockreport

ROUTE = {"detailedroute__route__drc_errors__iter:0": 40, "detailedroute__route__drc_errors__iter:1": 6,
         "detailedroute__route__drc_errors__iter:2": 0, "detailedroute__route__drc_errors": 0,
         "detailedroute__route__wirelength": 7515}
FINISH = {"finish__design__instance__utilization": 0.6, "finish__design__core__area": 10450.9,
          "finish__timing__setup__ws": 0.187765, "finish__timing__hold__ws": 0.131609}


def logs(tmp_path, route=ROUTE, finish=FINISH):
    for stage, content in (("5_2_route", route), ("6_report", finish)):
        path = tmp_path / f"{stage}.json"
        path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(tmp_path)


def test_figures_of_the_block(tmp_path, capsys):
    assert blockreport.main([logs(tmp_path), "--least-utilisation", "60"]) == 0
    assert capsys.readouterr().out == ("core utilisation 60.0% of 10451 um2\n"
                                       "detailed routing violations by iteration 40, 6, 0; 0 at the end\n"
                                       "wirelength 7515 um\n"
                                       "worst setup slack 0.188 ns, worst hold slack 0.132 ns\n")


def test_utilisation_just_below_the_least_fails(tmp_path, capsys):
    assert blockreport.main([logs(tmp_path, finish=FINISH | {"finish__design__instance__utilization": 0.5999}),
                             "--least-utilisation", "60"]) == 1
    assert "FAIL core utilisation 59.99% is below 60%" in capsys.readouterr().out


@pytest.mark.parametrize("route, finish, message", [
    ("{", FINISH, "5_2_route.json are not JSON"),
    ("[1, 2]", FINISH, "5_2_route.json hold no table"),
    (ROUTE, {key: value for key, value in FINISH.items() if "hold" not in key}, "no number for finish__timing__hold__ws"),
    (ROUTE, FINISH | {"finish__design__instance__utilization": "0.7"}, "no number for finish__design__instance__utilization"),
    ({key: value for key, value in ROUTE.items() if "iter:0" not in key}, FINISH, "iterations [1, 2], none of them the first (0)"),
    ({key: value for key, value in ROUTE.items() if "__iter:" not in key}, FINISH, "iterations [], none of them the first (0)"),
    ({key: value for key, value in ROUTE.items() if key != "detailedroute__route__drc_errors"}, FINISH,
     "no number for detailedroute__route__drc_errors"),
])
def test_garbled_metrics_fail(tmp_path, capsys, route, finish, message):
    assert blockreport.main([logs(tmp_path, route, finish)]) == 1
    assert message in capsys.readouterr().out


def test_missing_metrics_fail(tmp_path, capsys):
    assert blockreport.main([str(tmp_path)]) == 1
    assert f"flow metrics {tmp_path}/5_2_route.json cannot be read" in capsys.readouterr().out


def test_iterations_that_the_flow_left_out_stay_out(tmp_path, capsys):
    # the flow's metrics of a long detailed route hold iterations 0 to 5, then only some of the later ones
    route = {key: value for key, value in ROUTE.items() if "iter:1" not in key}
    assert blockreport.main([logs(tmp_path, route)]) == 0
    assert ("detailed routing violations by iteration 40 (iteration 0), 0 (iteration 2), the others not recorded; "
            "0 at the end\n") in capsys.readouterr().out
