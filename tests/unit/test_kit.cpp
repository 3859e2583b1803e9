#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>
#include <unistd.h>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/cell_index.hpp"
#include "kit/kit.hpp"

namespace fs = std::filesystem;
using namespace rovit;

namespace {

// HELPERS
fs::path casePath(const std::string& name) { return fs::path(ROVIT_CASES_DIR) / "kit" / name; }

fs::path pdkRoot() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  return root;
}

Kit realKit() { return Kit::open(pdkRoot()); }

void expectError(const std::function<void()>& action, const std::vector<std::string>& parts) {
  try {
    action();
    ADD_FAILURE() << "no Error thrown";
  } catch (const Error& error) {
    std::string message = error.what();
    for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << message << " lacks " << part;
  }
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

// A fresh folder below the test temporary directory, removed when the test ends
class ScratchFolder {
 public:
  ScratchFolder() {
    const auto* test = testing::UnitTest::GetInstance()->current_test_info();
    path_ = fs::path(testing::TempDir()) /
            ("rovit_kit_" + std::string(test->name()) + "_" + std::to_string(::getpid()));
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~ScratchFolder() {
    std::error_code ignored;
    fs::remove_all(path_, ignored);
  }
  ScratchFolder(const ScratchFolder&) = delete;
  ScratchFolder& operator=(const ScratchFolder&) = delete;

  const fs::path& path() const { return path_; }

 private:
  fs::path path_;
};

void write(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  writeFileAtomic(path, text);
}

// A small stand-in kit with two levels of model includes and two OSDI files
fs::path buildSmallKit(const fs::path& pdkRoot) {
  auto root = pdkRoot / "ihp-sg13g2";
  auto models = root / "libs.tech/ngspice/models";
  write(models / "cornerMOSlv.lib",
        "* corners\n.LIB mos_tt\n.include case_mod.lib\n.ENDL mos_tt\n.LIB mos_ss\n.include case_mod.lib\n.ENDL mos_ss\n");
  write(models / "case_mod.lib", ".subckt case_nmos d g s b\n.include case_parm.lib\n.ends\n");
  write(models / "case_parm.lib", ".param case_vth = 0.4\n");
  write(models / "case_unused.lib", ".param case_unused = 1\n");
  write(root / "libs.tech/ngspice/osdi/b_device.osdi", "device code b");
  write(root / "libs.tech/ngspice/osdi/a_device.osdi", "device code a");
  write(root / "libs.tech/ngspice/.spiceinit", "osdi 'a_device.osdi'\n");

  auto cells = root / "libs.ref/sg13g2_stdcell";
  write(cells / "spice/sg13g2_stdcell.spice", readFile(casePath("cells.spice")));
  write(cells / "lef/sg13g2_stdcell.lef", readFile(casePath("cells.lef")));
  write(cells / "verilog/sg13g2_stdcell.v", "module case_inv_1 (Y, A);\nendmodule\n");
  for (const char* corner : {"fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C", "slow_1p35V_125C",
                             "typ_1p20V_25C", "typ_1p50V_25C"})
    write(cells / "lib" / (std::string("sg13g2_stdcell_") + corner + ".lib"), readFile(casePath("header_good.lib")));
  return root;
}

// Flips the last byte of a file
void editOneByte(const fs::path& path) {
  auto text = readFile(path);
  text.back() = text.back() == 'x' ? 'y' : 'x';
  writeFileAtomic(path, text);
}

}  // namespace

// OPENING
TEST(Kit, UnknownKitThrows) {
  expectError([] { Kit::open(pdkRoot(), "nokit"); }, {"kit 'nokit' not found", "does not exist"});
}

TEST(Kit, OpensTheRealKit) {
  auto kit = realKit();
  EXPECT_EQ(kit.name(), "ihp-sg13g2");
  EXPECT_EQ(kit.root(), pdkRoot() / "ihp-sg13g2");
  EXPECT_TRUE(fs::is_regular_file(kit.modelLibrary()));
  EXPECT_TRUE(fs::is_regular_file(kit.spiceinit()));
  EXPECT_TRUE(fs::is_regular_file(kit.cellNetlist()));
  EXPECT_TRUE(fs::is_regular_file(kit.lef()));
  EXPECT_TRUE(fs::is_regular_file(kit.verilog()));
  EXPECT_TRUE(fs::is_directory(kit.osdiFolder()));
  auto libraries = kit.shippedLibraries();
  ASSERT_EQ(libraries.size(), 6u);
  EXPECT_TRUE(std::is_sorted(libraries.begin(), libraries.end()));
  EXPECT_EQ(kit.typicalLibrary().filename(), "sg13g2_stdcell_typ_1p20V_25C.lib");
}

TEST(Kit, ShippedLibraryNames) {
  auto kit = realKit();
  EXPECT_EQ(kit.shippedLibrary("tt_1p20V_25C").filename(), "sg13g2_stdcell_typ_1p20V_25C.lib");
  EXPECT_EQ(kit.shippedLibrary("ss_1p08V_125C").filename(), "sg13g2_stdcell_slow_1p08V_125C.lib");
  EXPECT_EQ(kit.shippedLibrary("ff_1p32V_m40C").filename(), "sg13g2_stdcell_fast_1p32V_m40C.lib");
  EXPECT_EQ(kit.shippedLibrary("ff_1p65V_m40C").filename(), "sg13g2_stdcell_fast_1p65V_m40C.lib");
  EXPECT_EQ(kit.shippedLibrary("typ_1p50V_25C").filename(), "sg13g2_stdcell_typ_1p50V_25C.lib");
  for (const char* corner : {"ss_1p08V_m40C", "tt_1p20V_125C", "sf_1p20V_25C", "tt", ""})
    EXPECT_THROW(kit.shippedLibrary(corner), Error) << corner;
}

TEST(Kit, MissingOrExtraLibraryThrows) {
  ScratchFolder scratch;
  const auto& pdk = scratch.path();
  auto root = buildSmallKit(pdk);
  EXPECT_NO_THROW(Kit::open(pdk));

  auto folder = root / "libs.ref/sg13g2_stdcell/lib";
  write(folder / "sg13g2_stdcell_typ_1p20V_m40C.lib", readFile(casePath("header_good.lib")));
  expectError([&] { Kit::open(pdk); }, {"sg13g2_stdcell_typ_1p20V_m40C.lib"});

  fs::remove(folder / "sg13g2_stdcell_typ_1p20V_m40C.lib");
  fs::remove(folder / "sg13g2_stdcell_slow_1p35V_125C.lib");
  expectError([&] { Kit::open(pdk); }, {"sg13g2_stdcell_slow_1p35V_125C.lib"});
}

TEST(Kit, MissingFileOrOsdiThrows) {
  ScratchFolder scratch;
  const auto& pdk = scratch.path();
  auto root = buildSmallKit(pdk);
  fs::remove(root / "libs.tech/ngspice/.spiceinit");
  expectError([&] { Kit::open(pdk); }, {".spiceinit"});

  root = buildSmallKit(pdk);
  fs::remove(root / "libs.tech/ngspice/osdi/a_device.osdi");
  fs::remove(root / "libs.tech/ngspice/osdi/b_device.osdi");
  expectError([&] { Kit::open(pdk); }, {"osdi"});
}

// SECTIONS AND CELLS
TEST(Kit, ModelSections) {
  auto kit = realKit();
  expectError([&] { kit.requireSection("mos_xx"); }, {"model section 'mos_xx' missing from", "cornerMOSlv.lib"});
  EXPECT_NO_THROW(kit.requireSection("mos_ss"));
  EXPECT_NO_THROW(kit.requireSection("mos_tt"));
  EXPECT_NO_THROW(kit.requireSection("mos_ff"));
  EXPECT_THROW(kit.requireSection("mos"), Error);
}

TEST(Kit, LibSectionsOfAHandText) {
  auto sections = parseLibSections(readFile(casePath("models.lib")));
  EXPECT_EQ(sections, (std::vector<std::string>{"case_tt", "case_ss"}));
}

// The section that a deck includes in place of .lib cornerMOSlv.lib SECTION (design review N20)
TEST(Kit, SectionTextHoldsItsLinesWithFilesByPath) {
  auto text = parseLibSectionText(
      "* corners\n.LIB mos_tt\n  .param vfbo = 1.0\n+* 2\n.include case_mod.lib\n.lib 'other.lib' sec_b\n.ENDL mos_tt\n"
      ".LIB mos_ss\n.param vfbo = 0.9\n.ENDL mos_ss\n",
      "mos_tt", "/kit/models");
  EXPECT_EQ(text, ".param vfbo = 1.0 * 2\n.include \"/kit/models/case_mod.lib\"\n.lib \"/kit/models/other.lib\" sec_b\n");
  EXPECT_EQ(parseLibSectionText(".lib mos_tt\n.endl\n.lib MOS_SS\n.param a = 1\n.endl MOS_SS\n", "mos_ss", "/m"),
            ".param a = 1\n");
}

TEST(Kit, SectionTextFailsOnMissingOrOpenOrDoubleSections) {
  expectError([] { parseLibSectionText(".lib mos_tt\n.endl\n", "mos_ff", "/m"); }, {"model section 'mos_ff' missing"});
  expectError([] { parseLibSectionText(".lib mos_tt\n.param a = 1\n", "mos_tt", "/m"); }, {"'mos_tt' has no .endl"});
  expectError([] { parseLibSectionText(".lib mos_tt\n.endl\n.lib mos_tt\n.endl\n", "mos_tt", "/m"); },
              {"'mos_tt' is defined twice"});
  expectError([] { parseLibSectionText(".lib mos_tt\n.lib mos_ss\n.endl\n", "mos_tt", "/m"); },
              {"holds the start of section 'mos_ss'"});
  expectError([] { parseLibSectionText(".lib mos_tt\n.include\n.endl\n", "mos_tt", "/m"); }, {"read as no file"});
  expectError([] { parseLibSectionText("", "mos_tt", "/m"); }, {"missing"});
}

TEST(Kit, SectionFilesOfTheRealKit) {
  auto kit = realKit();
  auto files = modelSectionFiles(kit);
  ASSERT_EQ(files.size(), 3u);
  for (const char* name : {"mos_tt.lib", "mos_ss.lib", "mos_ff.lib"}) {
    ASSERT_TRUE(files.count(name)) << name;
    auto include = ".include \"" + (kit.modelLibrary().parent_path() / "sg13g2_moslv_mod.lib").string() + "\"\n";
    EXPECT_NE(files.at(name).find(include), std::string::npos) << files.at(name);
  }
  EXPECT_NE(files.at("mos_ss.lib"), files.at("mos_ff.lib"));
  expectError([&] { kit.sectionText("mos_xx"); }, {"cornerMOSlv.lib", "model section 'mos_xx' missing"});
}

TEST(Kit, RequireCell) {
  auto kit = realKit();
  EXPECT_NO_THROW(kit.requireCell("sg13g2_nand3_1"));
  expectError([&] { kit.requireCell("sg13g2_nand3"); }, {"sg13g2_nand3", "sg13g2_stdcell.spice"});
  EXPECT_THROW(kit.requireCell("sg13g2_nokit_1"), Error);
}

TEST(Kit, PortsOfRealCells) {
  auto kit = realKit();
  EXPECT_EQ(kit.ports("sg13g2_nand3_1"), (std::vector<std::string>{"Y", "A", "B", "C", "VDD", "VSS"}));
  EXPECT_EQ(kit.ports("sg13g2_a21oi_1"), (std::vector<std::string>{"Y", "A1", "A2", "B1", "VDD", "VSS"}));
  EXPECT_THROW(kit.ports("sg13g2_nokit_1"), Error);
}

TEST(Kit, PortsWithContinuationLines) {
  auto netlist = readFile(casePath("cells.spice"));
  EXPECT_EQ(parseSubcktPorts(netlist, "case_cont_1"),
            (std::vector<std::string>{"Y", "A1", "A2", "B1", "VDD", "VSS"}));
  EXPECT_EQ(parseSubcktPorts(netlist, "case_cont_10"), (std::vector<std::string>{"Z", "A", "VDD", "VSS"}));
  EXPECT_EQ(parseSubcktPorts(netlist, "case_upper"), (std::vector<std::string>{"Q", "D", "VDD", "VSS"}));
  EXPECT_THROW(parseSubcktPorts(netlist, "case_cont"), Error);
  EXPECT_THROW(parseSubcktPorts("", "case_cont_1"), Error);
}

// LEF AREA
TEST(Kit, AreaOfRealInverter) {
  auto kit = realKit();
  EXPECT_NEAR(kit.area("sg13g2_inv_1"), 1.44 * 3.78, 1e-12);
  expectError([&] { kit.area("sg13g2_nokit_1"); }, {"sg13g2_nokit_1", "sg13g2_stdcell.lef"});
}

TEST(Kit, AreaOfHandLef) {
  auto lef = readFile(casePath("cells.lef"));
  EXPECT_NEAR(parseLefArea(lef, "case_inv_1"), 1.44 * 3.78, 1e-12);
  EXPECT_NEAR(parseLefArea(lef, "case_inv_16"), 7.68 * 3.78, 1e-12);
  EXPECT_THROW(parseLefArea(lef, "case_inv"), Error);
  EXPECT_THROW(parseLefArea(lef, "case_no_size"), Error);
  EXPECT_THROW(parseLefArea(lef, "case_garbled_size"), Error);
}

// CELL INDEX
TEST(CellIndex, RealNand3) {
  auto kit = realKit();
  auto index = kit.cellIndex("sg13g2_nand3_1");
  ASSERT_EQ(index.slews.size(), 7u);
  ASSERT_EQ(index.loads.size(), 7u);
  EXPECT_DOUBLE_EQ(index.slews.front(), 0.0186);
  EXPECT_DOUBLE_EQ(index.slews.back(), 2.5074);
  EXPECT_DOUBLE_EQ(index.loads.front(), 0.001);
  EXPECT_DOUBLE_EQ(index.loads.back(), 0.3);
  expectError([&] { kit.cellIndex("sg13g2_nokit_1"); }, {"sg13g2_nokit_1", "sg13g2_stdcell_typ_1p20V_25C.lib"});
}

TEST(CellIndex, ExactNameAndFirstDelayTable) {
  auto text = readFile(casePath("cells.lib"));
  auto one = parseCellIndex(text, "sg13g2_inv_1");
  EXPECT_EQ(one.slews, (std::vector<double>{0.011, 0.11, 1.1}));
  EXPECT_EQ(one.loads, (std::vector<double>{0.001, 0.01}));

  auto sixteen = parseCellIndex(text, "sg13g2_inv_16");
  EXPECT_EQ(sixteen.slews, (std::vector<double>{0.016, 0.16, 1.6}));
  EXPECT_EQ(sixteen.loads, (std::vector<double>{0.016, 0.16}));
}

TEST(CellIndex, IndexFromTemplate) {
  auto text = readFile(casePath("cells.lib"));
  auto whole = parseCellIndex(text, "case_template");
  EXPECT_EQ(whole.slews, (std::vector<double>{0.02, 0.2, 1.5}));
  EXPECT_EQ(whole.loads, (std::vector<double>{0.002, 0.05}));

  auto half = parseCellIndex(text, "case_half_template");
  EXPECT_EQ(half.slews, (std::vector<double>{0.02, 0.2, 1.5}));
  EXPECT_EQ(half.loads, (std::vector<double>{0.004, 0.04}));
}

TEST(CellIndex, MissingOrGarbledThrows) {
  auto text = readFile(casePath("cells.lib"));
  expectError([&] { parseCellIndex(text, "sg13g2_inv_2"); }, {"sg13g2_inv_2", "not found"});
  expectError([&] { parseCellIndex(text, "case_no_table"); }, {"case_no_table"});
  expectError([&] { parseCellIndex(text, "case_missing_template"); }, {"delay_9x9"});
  expectError([&] { parseCellIndex(text, "case_template_lacks_index_2"); }, {"index_2"});
  expectError([&] { parseCellIndex(text, "case_garbled_index"); }, {"index_1", "0.2x"});
  expectError([&] { parseCellIndex(text, "case_descending_index"); }, {"index_2"});
  EXPECT_THROW(parseCellIndex("cell (sg13g2_inv_1) { }", "sg13g2_inv_1"), Error);
  EXPECT_THROW(parseCellIndex("library (x) { cell (sg13g2_inv_1) { ", "sg13g2_inv_1"), Error);
}

// MODEL INCLUDES
TEST(ModelIncludes, HandText) {
  auto files = parseModelIncludes(readFile(casePath("models.lib")));
  EXPECT_EQ(files, (std::vector<std::string>{"top_level.lib", "case_mod.lib", "case_stat.lib", "case_other.lib"}));
}

TEST(ModelIncludes, RealModelLibraryReachesParametersAndDeviceCode) {
  auto kit = realKit();
  auto top = parseModelIncludes(readFile(kit.modelLibrary()));
  ASSERT_TRUE(contains(top, "sg13g2_moslv_mod.lib"));
  EXPECT_TRUE(contains(top, "sg13g2_moslv_stat.lib"));
  EXPECT_FALSE(contains(top, "mos_tt"));

  auto models = kit.modelLibrary().parent_path();
  EXPECT_TRUE(contains(parseModelIncludes(readFile(models / "sg13g2_moslv_mod.lib")), "sg13g2_moslv_parm.lib"));
  EXPECT_TRUE(fs::is_regular_file(kit.osdiFolder() / "psp103.osdi"));
}

// DIGEST
TEST(Digest, RealKitDigestIsStable) {
  auto kit = realKit();
  auto digest = kit.modelDigest();
  ASSERT_EQ(digest.size(), 64u);
  EXPECT_EQ(digest.find_first_not_of("0123456789abcdef"), std::string::npos);
  EXPECT_EQ(kit.modelDigest(), digest);
}

TEST(Digest, ChangesWithOneByteOrAName) {
  auto kit = realKit();
  ScratchFolder scratch;
  const auto& folder = scratch.path();
  std::vector<fs::path> copies;
  for (const auto& file : {kit.spiceinit(), kit.modelLibrary()}) {
    copies.push_back(folder / file.filename());
    fs::copy_file(file, copies.back());
  }

  auto before = digestOf(copies);
  EXPECT_EQ(digestOf(copies), before);
  EXPECT_NE(digestOf({copies[1], copies[0]}), before);

  editOneByte(copies[1]);
  auto edited = digestOf(copies);
  EXPECT_NE(edited, before);

  auto renamed = folder / "cornerMOSlv_renamed.lib";
  fs::rename(copies[1], renamed);
  EXPECT_NE(digestOf({copies[0], renamed}), edited);

  EXPECT_THROW(digestOf({copies[0], folder / "missing.lib"}), Error);
  EXPECT_THROW(digestOf({folder}), Error);
}

TEST(Digest, CoversNestedIncludesOsdiSpiceinitAndNetlist) {
  ScratchFolder scratch;
  const auto& pdk = scratch.path();
  auto root = buildSmallKit(pdk);
  auto kit = Kit::open(pdk);
  auto before = kit.modelDigest();

  editOneByte(root / "libs.tech/ngspice/models/case_unused.lib");
  EXPECT_EQ(kit.modelDigest(), before);

  for (const char* file : {"libs.tech/ngspice/models/case_parm.lib", "libs.tech/ngspice/models/case_mod.lib",
                           "libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/osdi/b_device.osdi",
                           "libs.tech/ngspice/.spiceinit", "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}) {
    auto previous = kit.modelDigest();
    editOneByte(root / file);
    EXPECT_NE(kit.modelDigest(), previous) << file;
  }

  // The exact file order that the digest promises
  auto models = root / "libs.tech/ngspice/models";
  auto osdi = root / "libs.tech/ngspice/osdi";
  EXPECT_EQ(kit.modelDigest(),
            digestOf({models / "cornerMOSlv.lib", models / "case_mod.lib", models / "case_parm.lib",
                      osdi / "a_device.osdi", osdi / "b_device.osdi", kit.spiceinit(), kit.cellNetlist()}));

  fs::remove(models / "case_parm.lib");
  expectError([&] { kit.modelDigest(); }, {"case_parm.lib"});
}
