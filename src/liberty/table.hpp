#pragma once

#include <string>
#include <vector>

namespace rovit {

// NLDM table: values[i][j] at index1[i] (input transition) and index2[j] (output load)
struct Table {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<std::vector<double>> values;

  void validate() const;  // strictly ascending indexes, matching shape, finite values; else Error
  double at(std::size_t i, std::size_t j) const { return values.at(i).at(j); }
};

// Bilinear interpolation inside the table; throws Error outside the index range
double bilinear(const Table& table, double x1, double x2);

// Position of x in an ascending index: the lower grid point of its interval, the last
// interval for the top value. Throws Error outside the range.
std::size_t intervalOf(const std::vector<double>& index, double x);

// Point by point, the index of the table with the greatest value; the first on a tie.
// All tables must share their indexes. Throws Error on an empty list or a shape mismatch.
std::vector<std::vector<std::size_t>> slowestPerPoint(const std::vector<Table>& tables);

// Relative and absolute miss of a model value against a reference, and the bound test
// "at most pct percent or abs, whichever is larger"
struct Miss {
  double relative = 0;   // (model - reference) / |reference|, so its sign is the absolute miss's
  double absolute = 0;   // model - reference
};
Miss missOf(double model, double reference);
bool withinBound(double model, double reference, double pct, double abs);

}  // namespace rovit
