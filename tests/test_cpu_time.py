#------------------------------------------------------------------
# test_cpu_time.py  CPU minutes of a command
#------------------------------------------------------------------
import subprocess
import sys

TOOL = "tools/cpu_time.py"


def run(*command):
    return subprocess.run([sys.executable, TOOL, *command], capture_output=True, text=True, check=False)


def test_counts_a_child_that_burns_cpu():
    burn = "import time\nend = time.process_time() + 1.5\nwhile time.process_time() < end: pass"
    result = run(sys.executable, "-c", burn)
    assert result.returncode == 0
    minutes = float(result.stdout.split("cpu_minutes = ")[1])
    assert 1.4 / 60 <= minutes <= 3.0 / 60


def test_passes_on_the_exit_status():
    result = run(sys.executable, "-c", "import sys; sys.exit(3)")
    assert result.returncode == 3
    assert "cpu_minutes = " in result.stdout


def test_no_command_is_an_error():
    assert run().returncode == 2
