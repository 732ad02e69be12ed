// Connectivity self-check (Boost.Graph): conducting shapes that touch are joined; every
// connected piece must carry one net, and every net must be one piece. This catches a
// generator or router fault before the kit's LVS is run.
#pragma once
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace cells {

struct ConnectivityReport {
  std::vector<std::string> shorts;  // "A/B"
  std::vector<std::string> opens;   // "A (3 pieces)"
  bool ok() const { return shorts.empty() && opens.empty(); }
};

// `joined`: pairs of shape indices to treat as connected (e.g. two rails of one net that
// the power grid joins outside the cell).
ConnectivityReport check_connectivity(const std::vector<geom::Shape>& shapes, const std::vector<std::string>& nets,
                                      const std::vector<std::pair<size_t, size_t>>& joined = {});

}  // namespace cells
