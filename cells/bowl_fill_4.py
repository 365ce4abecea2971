"""Filler of 4 site(s): wells, implants and rails only."""

NAME = "bowl_fill_4"
KIND = "fill"
SITES = 4
