import os

from lanedriver import environment


def test_bench_gets_one_blas_thread(monkeypatch):
    monkeypatch.delenv("OPENBLAS_NUM_THREADS", raising=False)
    environment.use_project_python(__file__)
    assert os.environ["OPENBLAS_NUM_THREADS"] == "1"


def test_a_given_blas_thread_count_is_kept(monkeypatch):
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "3")
    environment.use_project_python(__file__)
    assert os.environ["OPENBLAS_NUM_THREADS"] == "3"
