# forgenum: the numerics of forge-inversion as a Tcl extension (Tcl stubs, Eigen).
# No host-tuned -march flag: gcc 12 miscompiles under the native one on some hosts.
TCL_INC  ?= /usr/include/tcl8.6
EIGEN_INC ?= /usr/include/eigen3
CXX      ?= g++
CXXFLAGS ?= -O2 -g
CXXFLAGS += -std=c++17 -fPIC -Wall -Wextra -DUSE_TCL_STUBS -I$(TCL_INC) -I$(EIGEN_INC)
LDLIBS   = -ltclstub8.6
# where the package goes; not named OUT, which `make run OUT=DIR` passes down
PKGDIR   = ../lib/forgenum
SRCS     = forgenum.cpp interp.cpp fit.cpp gather.cpp
OBJS     = $(SRCS:.cpp=.o)

all: $(PKGDIR)/libforgenum.so $(PKGDIR)/pkgIndex.tcl

$(PKGDIR)/libforgenum.so: $(OBJS)
	mkdir -p $(PKGDIR)
	$(CXX) -shared -o $@ $(OBJS) $(LDLIBS)

%.o: %.cpp forgenum.h
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(PKGDIR)/pkgIndex.tcl:
	mkdir -p $(PKGDIR)
	echo 'package ifneeded forgenum 0.1 [list load [file join $$dir libforgenum.so] Forgenum]' > $@

clean:
	rm -f $(OBJS) $(PKGDIR)/libforgenum.so

.PHONY: all clean
