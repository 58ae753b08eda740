from besig import config, spice

DECK = """* count test
v1 a 0 1
r1 a 0 1k
.control
op
echo "besig value=1"
quit
.endc
.end
"""


def test_tagged_runs_count_apart(project):
    runner = spice.Runner(config.load(project / "config" / "besig.toml", root=project), 1)
    runner.run("sg13g2_inv_1.nom.A_Y.grid0", DECK, 3)
    validation = runner.tagged("validate")
    validation.run("sg13g2_inv_1.nom.A_Y.draws", DECK, 5)
    validation.run("sg13g2_inv_1.nom.A_Y.draws", DECK, 7)
    assert runner.counted("sg13g2_inv_1", "nom") == {"sessions": 1, "runs": 3}
    assert validation.counted("sg13g2_inv_1", "nom") == {"sessions": 2, "runs": 12}
    assert runner.counted("sg13g2_inv_1", "v0p6") == {"sessions": 0, "runs": 0}
    assert (runner.sessions, runner.runs) == (3, 15)
    assert validation.workers == 1
