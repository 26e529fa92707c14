"""Test set-up: importing makeflat first gives every test one thread a process."""

import makeflat  # noqa: F401
