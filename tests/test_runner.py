import signal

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
    validation.run("sg13g2_inv_1.nom.A_Y.draws_full", DECK, 2, rerun=True)
    assert runner.counted("sg13g2_inv_1", "nom") == {"sessions": 1, "runs": 3, "reruns": 0}
    assert validation.counted("sg13g2_inv_1", "nom") == {"sessions": 3, "runs": 14, "reruns": 2}
    assert runner.counted("sg13g2_inv_1", "v0p6") == {"sessions": 0, "runs": 0, "reruns": 0}
    assert (runner.sessions, runner.runs, runner.reruns) == (4, 17, 2)
    assert validation.workers == 1


def test_pool_threads_leave_ctrl_c_to_the_main_thread():
    with spice.pool(2) as pool:
        masks = [pool.submit(signal.pthread_sigmask, signal.SIG_BLOCK, []).result() for _ in range(4)]
    assert all(signal.SIGINT in mask for mask in masks)
    assert signal.SIGINT not in signal.pthread_sigmask(signal.SIG_BLOCK, [])
