"""Filler of 1 site(s): wells, implants and rails only."""

NAME = "bowl_fill_1"
KIND = "fill"
SITES = 1
