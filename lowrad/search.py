"""Critical-charge searches: bisection in fC with a fixed step count.

A case that does not upset at the top of the range is only known to lie
above it, so it is a lower bound and never the worst case. A case that
upsets with no charge at all has a critical charge of zero.
"""

from dataclasses import dataclass, field

from scipy.optimize import bisect

STEPS = 12
RESOLUTION = 4096


class SearchError(RuntimeError):
    pass


@dataclass
class Found:
    """The critical charge of one case, in fC."""
    case: object
    charge: float
    bound: str            # "bisected", "zero" or "above" (no upset at the top)
    safe: float           # most charge seen not to upset
    upset: float          # least charge seen to upset (None if none did)
    runs: int
    seen: dict = field(default_factory=dict)


@dataclass
class Least:
    """The least critical charge over many cases."""
    charge: float
    case: object          # the case that sets it, None where nothing upsets
    found: list = field(default_factory=list)
    runs: int = 0


def _check_range(top):
    if not top > 0:
        raise SearchError(f"search range must be above zero, not {top}")


class _Cached:
    """upsets(charge) with every simulated charge remembered."""

    def __init__(self, upsets, known=None):
        self.upsets = upsets
        self.seen = dict(known or {})
        self.runs = 0

    def __call__(self, charge):
        charge = float(charge)
        if charge not in self.seen:
            result = self.upsets(charge)
            if not isinstance(result, bool):
                raise SearchError(f"upset test returned {result!r}, not True or False")
            self.seen[charge] = result
            self.runs += 1
        return self.seen[charge]

    def sign(self, charge):
        return 1.0 if self(charge) else -1.0

    def bracket(self):
        safe = max((charge for charge, hit in self.seen.items() if not hit), default=0.0)
        upset = min((charge for charge, hit in self.seen.items() if hit), default=None)
        return safe, upset


def critical_charge(upsets, top, case=None, known=None, scale=None):
    """Critical charge of one case over 0 to top fC.

    upsets(charge) runs the case and says whether it upset. known holds
    results already simulated ({charge: upset}). The bisection's tolerance is
    scale / 4096 (scale defaults to top), so a search that starts below the
    range's top, as the least-first search does, keeps the same resolution.
    """
    _check_range(top)
    scale = top if scale is None else scale
    cached = _Cached(upsets, known)
    if not cached(top):
        return Found(case, top, "above", top, None, cached.runs, cached.seen)
    if cached(0.0):
        return Found(case, 0.0, "zero", 0.0, 0.0, cached.runs, cached.seen)
    try:
        charge = bisect(cached.sign, 0.0, top, xtol=scale / RESOLUTION, maxiter=STEPS)
    except (RuntimeError, ValueError) as error:
        raise SearchError(f"bisection of {case!r} undecided: {error}") from None
    safe, upset = cached.bracket()
    if upset is None or upset - safe > 2 * scale / RESOLUTION * (1 + 1e-9):
        raise SearchError(f"bisection of {case!r} left the bracket {safe:.4g} to {upset} fC")
    return Found(case, float(charge), "bisected", safe, upset, cached.runs, cached.seen)


def least_critical_charge(cases, upsets_many, top, zero_key=None, batch=1):
    """The least critical charge over cases, with few runs.

    upsets_many([(case, charge), ...]) runs the pairs, in parallel where it
    can, and returns one bool for each. The first case that upsets at the top
    is bisected. Every other case is then run once at the least charge seen to
    upset, and only those that upset there are bisected. zero_key(case) names
    cases whose zero-charge runs are one and the same run. batch is how many
    cases are tried at the top at once while looking for the first upset.
    """
    _check_range(top)
    cases = list(cases)
    if not cases:
        raise SearchError("no cases to search")
    results = {}
    zeros = {}
    simulated = 0

    def run(pairs):
        nonlocal simulated
        pairs = [(case, float(charge)) for case, charge in pairs]
        for case, charge in pairs:
            if charge == 0.0 and zero_key is not None and zero_key(case) in zeros:
                results[(case, charge)] = zeros[zero_key(case)]
        todo = list(dict.fromkeys(pair for pair in pairs if pair not in results))
        if todo:
            hits = upsets_many(todo)
            simulated += len(todo)
            if len(hits) != len(todo) or not all(isinstance(hit, bool) for hit in hits):
                raise SearchError("upset runs returned a wrong number or kind of results")
            for (case, charge), hit in zip(todo, hits):
                results[(case, charge)] = hit
                if charge == 0.0 and zero_key is not None:
                    zeros[zero_key(case)] = hit
        return [results[pair] for pair in pairs]

    def bisect_case(case, top_here):
        return critical_charge(lambda charge: run([(case, charge)])[0], top_here, case,
                               scale=top)

    # the first case that upsets at the top, in the given order
    found_all, least, index = [], None, 0
    while index < len(cases) and least is None:
        chunk = cases[index:index + max(1, batch)]
        for case, hit in zip(chunk, run([(case, top) for case in chunk])):
            index += 1
            if hit:
                least = bisect_case(case, top)
                found_all.append(least)
                break
            found_all.append(Found(case, top, "above", top, None, 1))
    if least is None:
        return Least(top, None, found_all, simulated)

    # the rest, each once at the least upsetting charge so far
    rest = cases[index:]
    while rest and least.charge > 0:
        probe = least.upset
        hits = run([(case, probe) for case in rest])
        upsetting = [case for case, hit in zip(rest, hits) if hit]
        found_all += [Found(case, probe, "above", probe, None, 1)
                      for case, hit in zip(rest, hits) if not hit]
        if not upsetting:
            break
        candidate = bisect_case(upsetting[0], probe)
        found_all.append(candidate)
        if candidate.charge < least.charge:
            least = candidate
        rest = upsetting[1:]
    return Least(least.charge, least.case, found_all, simulated)
