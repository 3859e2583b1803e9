#include "liberty/table.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

void checkIndex(const std::vector<double>& index, const std::string& what) {
  if (index.size() < 2) throw Error(what + " needs at least two points");
  for (std::size_t i = 0; i < index.size(); ++i) {
    if (!std::isfinite(index[i])) throw Error(what + " holds a value that is not finite");
    if (i > 0 && !(index[i - 1] < index[i]))
      throw Error(what + " is not strictly ascending at " + formatNumber(index[i]));
  }
}

}  // namespace

// TABLE CHECKS
void Table::validate() const {
  checkIndex(index1, "table index_1");
  checkIndex(index2, "table index_2");

  if (values.size() != index1.size())
    throw Error("table has " + std::to_string(values.size()) + " rows for " + std::to_string(index1.size()) +
                " index_1 points");
  for (const auto& row : values) {
    if (row.size() != index2.size())
      throw Error("table row has " + std::to_string(row.size()) + " values for " + std::to_string(index2.size()) +
                  " index_2 points");
    for (double value : row)
      if (!std::isfinite(value)) throw Error("table holds a value that is not finite");
  }
}

// INTERPOLATION
std::size_t intervalOf(const std::vector<double>& index, double x) {
  checkIndex(index, "index");
  if (!std::isfinite(x) || x < index.front() || x > index.back())
    throw Error("point " + formatNumber(x) + " lies outside the index range " + formatNumber(index.front()) + " to " +
                formatNumber(index.back()));

  auto upper = std::upper_bound(index.begin(), index.end(), x);
  auto lower = static_cast<std::size_t>(upper - index.begin()) - 1;
  return std::min(lower, index.size() - 2);
}

double bilinear(const Table& table, double x1, double x2) {
  table.validate();
  auto i = intervalOf(table.index1, x1);
  auto j = intervalOf(table.index2, x2);

  double t = (x1 - table.index1[i]) / (table.index1[i + 1] - table.index1[i]);
  double u = (x2 - table.index2[j]) / (table.index2[j + 1] - table.index2[j]);
  return (1 - t) * (1 - u) * table.at(i, j) + t * (1 - u) * table.at(i + 1, j) + (1 - t) * u * table.at(i, j + 1) +
         t * u * table.at(i + 1, j + 1);
}

// WORST TABLE
std::vector<std::vector<std::size_t>> slowestPerPoint(const std::vector<Table>& tables) {
  if (tables.empty()) throw Error("no tables to compare");
  const auto& first = tables.front();
  for (const auto& table : tables) {
    table.validate();
    if (table.index1 != first.index1 || table.index2 != first.index2)
      throw Error("tables to compare do not share their indexes");
  }

  std::vector<std::vector<std::size_t>> slowest(first.index1.size(), std::vector<std::size_t>(first.index2.size(), 0));
  for (std::size_t i = 0; i < first.index1.size(); ++i) {
    for (std::size_t j = 0; j < first.index2.size(); ++j) {
      for (std::size_t k = 1; k < tables.size(); ++k)
        if (tables[k].at(i, j) > tables[slowest[i][j]].at(i, j)) slowest[i][j] = k;
    }
  }
  return slowest;
}

// MODEL MISS
Miss missOf(double model, double reference) {
  if (!std::isfinite(model)) throw Error("model value is not finite");
  if (!std::isfinite(reference) || reference == 0)
    throw Error("reference value " + formatNumber(reference) + " cannot scale a relative miss");

  Miss miss;
  miss.absolute = model - reference;
  miss.relative = miss.absolute / std::fabs(reference);
  return miss;
}

bool withinBound(double model, double reference, double pct, double abs) {
  if (!std::isfinite(model) || !std::isfinite(reference)) throw Error("bound test on a value that is not finite");
  if (!std::isfinite(pct) || !std::isfinite(abs) || pct < 0 || abs < 0)
    throw Error("bound of " + formatNumber(pct) + " % or " + formatNumber(abs) + " is not usable");

  // Scale before dividing to keep whole-number bounds exact.
  double allowed = std::max(pct * std::fabs(reference) / 100, abs);
  return std::fabs(model - reference) <= allowed;
}

}  // namespace rovit
