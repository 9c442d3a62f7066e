"""The logic's image is linked into the run folder by decks that run in parallel threads."""

import concurrent.futures
import os

import pytest

from benches import conversion, spice


def test_link_from_many_threads(tmp_path, monkeypatch):
    image = tmp_path / "build" / "logic" / "cosim.vvp"
    image.parent.mkdir(parents=True)
    image.write_text("image")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    with concurrent.futures.ThreadPoolExecutor(16) as pool:
        names = list(pool.map(lambda _: conversion._vvp(), range(200)))
    assert set(names) == {"./cosim.vvp"}
    assert os.readlink(run / "cosim.vvp") == str(image)
    assert sorted(path.name for path in run.iterdir()) == ["cosim.vvp"]


def test_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        conversion._vvp()
