#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/cell_index.hpp"
#include "kit/liberty_header.hpp"

namespace rovit {

// The IHP SG13G2 kit, read in place under $PDK_ROOT/<name>
class Kit {
 public:
  // Throws Error when the kit folder or any file below is missing
  static Kit open(const std::filesystem::path& pdkRoot, const std::string& name = "ihp-sg13g2");

  const std::string& name() const { return name_; }
  const std::filesystem::path& root() const { return root_; }      // $PDK_ROOT/<name>
  const std::filesystem::path& pdkRoot() const { return pdkRoot_; }
  std::filesystem::path modelLibrary() const;      // libs.tech/ngspice/models/cornerMOSlv.lib
  std::filesystem::path spiceinit() const;         // libs.tech/ngspice/.spiceinit
  std::filesystem::path osdiFolder() const;        // libs.tech/ngspice/osdi
  std::filesystem::path cellNetlist() const;       // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
  std::filesystem::path lef() const;               // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
  std::filesystem::path verilog() const;           // libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
  std::vector<std::filesystem::path> shippedLibraries() const;  // the six *.lib, sorted
  std::filesystem::path shippedLibrary(const std::string& corner) const;  // sg13g2_stdcell_<corner>.lib
  std::filesystem::path typicalLibrary() const;    // sg13g2_stdcell_typ_1p20V_25C.lib

  void requireSection(const std::string& section) const;  // a .lib section of cornerMOSlv.lib
  // The lines of one .lib section of cornerMOSlv.lib, for a deck to .include in place of the .lib
  // line (design review N20); throws Error when the section is missing or not closed
  std::string sectionText(const std::string& section) const;
  void requireCell(const std::string& cell) const;        // a .subckt in the cell netlist

  LibertyHeader header() const;                                 // agreed over the six libraries
  CellIndex cellIndex(const std::string& cell) const;           // from the typical library
  std::vector<std::string> ports(const std::string& cell) const;  // .subckt port order
  double area(const std::string& cell) const;                   // LEF SIZE, square micrometres

  // SHA-256 over cornerMOSlv.lib, the model files it names, the OSDI files, the .spiceinit
  // and the cell netlist, in that order
  std::string modelDigest() const;

 private:
  std::string name_;
  std::filesystem::path pdkRoot_;
  std::filesystem::path root_;
};

// The sections mos_tt, mos_ss and mos_ff of cornerMOSlv.lib as files <section>.lib that a deck
// includes from its run folder (design review N20), for PoolOptions::runFiles
std::map<std::string, std::string> modelSectionFiles(const Kit& kit);

// Section of cornerMOSlv.lib for a process corner: mos_tt, mos_ss, mos_ff; throws Error otherwise
std::string modelSection(const std::string& process);

// Plain-text readers, exposed for tests
std::vector<std::string> parseSubcktPorts(const std::string& netlist, const std::string& cell);
double parseLefArea(const std::string& lef, const std::string& cell);
std::vector<std::string> parseLibSections(const std::string& modelLibrary);         // .lib NAME ... .endl
// The logical lines of section NAME, with each file that an .include or .lib line names made a
// path below modelsFolder, where ngspice's .lib would find it
std::string parseLibSectionText(const std::string& modelLibrary, const std::string& section,
                                const std::filesystem::path& modelsFolder);
std::vector<std::string> parseModelIncludes(const std::string& modelLibrary);        // files named by .include or .lib FILE SECTION
std::string digestOf(const std::vector<std::filesystem::path>& files);               // SHA-256 over names and contents

}  // namespace rovit
