#!/usr/bin/env python3
"""Coupling per micron between minimum-pitch metal-1 lines."""
import numpy as np

EPS0 = 8.854e-18  # F/um
EPS_R = 3.9
XMAX, ZMAX = 3.0, 5.0
WIDTH, SPACE, THICK, HEIGHT = 0.14, 0.14, 0.36, 1.376

def geometry(h, top_plane):
    x = np.arange(-XMAX, XMAX + h / 2, h)
    z = np.arange(0, ZMAX + h / 2, h)
    X, Z = np.meshgrid(x, z, indexing="ij")
    pitch = WIDTH + SPACE
    masks = []
    for i in range(3):
        centre = (i - 1) * pitch
        masks.append((np.abs(X - centre) <= WIDTH / 2 + 1e-9)
                     & (Z >= HEIGHT - 1e-9) & (Z <= HEIGHT + THICK + 1e-9))
    grounded = np.zeros_like(X, dtype=bool)
    grounded[:, 0] = True
    if top_plane is not None:
        grounded |= Z >= top_plane - 1e-9
    return x, z, masks, grounded

def relax(phi, fixed, omega=1.9, tol=1e-7, limit=200000):
    nx, nz = phi.shape
    ii, kk = np.meshgrid(np.arange(nx), np.arange(nz), indexing="ij")
    colours = [((ii + kk) % 2 == c) & ~fixed for c in (0, 1)]
    for it in range(limit):
        change = 0.0
        for free in colours:
            p = np.pad(phi, 1, mode="edge")
            avg = 0.25 * (p[2:, 1:-1] + p[:-2, 1:-1] + p[1:-1, 2:] + p[1:-1, :-2])
            delta = omega * (avg[free] - phi[free])
            phi[free] += delta
            change = max(change, np.abs(delta).max())
        if change < tol:
            return phi, it
    return phi, limit

def charge(phi, mask):
    q = 0.0
    for axis in (0, 1):
        for shift in (1, -1):
            edge = (~mask) & np.roll(mask, shift, axis=axis)
            q += np.sum(np.roll(phi, shift, axis=axis)[edge] - phi[edge])
    return EPS0 * EPS_R * q

def interpolate(coarse, xc, zc, xf, zf):
    rows = np.array([np.interp(xf, xc, coarse[:, k]) for k in range(len(zc))]).T
    return np.array([np.interp(zf, zc, rows[i, :]) for i in range(len(xf))])

def coupling(driven, top_plane):
    phi, grid = None, None
    for h in (0.04, 0.02, 0.01):
        x, z, masks, grounded = geometry(h, top_plane)
        start = np.zeros((len(x), len(z))) if phi is None else interpolate(phi, grid[0], grid[1], x, z)
        for m in masks:
            start[m] = 0.0
        start[masks[driven]] = 1.0
        start[grounded] = 0.0
        fixed = grounded | masks[0] | masks[1] | masks[2]
        phi, sweeps = relax(start, fixed)
        grid = (x, z)
        value = -charge(phi, masks[0]) * 1e18
        print(f"    h={h} um, {sweeps} sweeps, {value:.2f} aF/um", flush=True)
    return value

if __name__ == "__main__":
    for top_plane in (None, 2.006):
        label = "open top" if top_plane is None else f"grounded plane at {top_plane} um"
        print(f"{label}: PD to RBL", flush=True)
        rbl = coupling(1, top_plane)
        print(f"{label}: PD to D behind RBL", flush=True)
        data = coupling(2, top_plane)
        print(f"{label}: PD-RBL {rbl:.2f} aF/um, PD-D {data:.2f} aF/um, ratio {data / rbl:.3f}", flush=True)
