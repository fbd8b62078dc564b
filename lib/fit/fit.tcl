# forge::fit -- placeholder until its package lands.
namespace eval forge::fit {}
package provide forge::fit 0.1
